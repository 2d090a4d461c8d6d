# ==========================================================================
#  make_cases.py  --  synthetic ngspice records for the measurement tests
# ==========================================================================
import cmath
import math
import os
import random

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

# --------------------------------------------------------------------------
#  Two-tone transient records
# --------------------------------------------------------------------------
F1     = 10e6
F2     = 11e6
WINDOW = 2e-6
SETTLE = 0.25e-6
STEP   = 5e-9
TONE   = 0.1        # V peak
VM     = 0.97       # V, output common mode
NOISE  = 10e-6      # V rms

# Plain Python arithmetic keeps the records identical wherever they are made.


def row(scale, value):
    # ngspice wrdata layout with numdgt=10
    return f"{scale: .10e} {value: .10e} \n"


def two_tone(seed, lower_dbc, upper_dbc, tone_f1=TONE, tone_f2=TONE, jitter=0.0,
             second_dbc=-50):
    generator = random.Random(seed)
    carrier = min(tone_f1, tone_f2)

    def level(dbc):
        return carrier * 10 ** (dbc / 20)

    # spurs sit next to the products, so a wrong bin reads a wrong level
    components = [
        (F1,              tone_f1),
        (F2,              tone_f2),
        (2 * F1 - F2,     level(lower_dbc)),
        (2 * F2 - F1,     level(upper_dbc)),
        (3 * F1 - 2 * F2, level(lower_dbc - 12)),
        (3 * F2 - 2 * F1, level(upper_dbc - 15)),
        (F2 - F1,         level(second_dbc)),
        (2 * F1,          level(-45)),
        (F1 + F2,         level(-42)),
        (2 * F2,          level(-48)),
    ]
    phases = [generator.uniform(0, 2 * math.pi) for _ in components]

    lines = []
    for k in range(round((SETTLE + WINDOW) / STEP) + 1):
        time = (k + jitter * math.sin(k)) * STEP
        value = VM + 0.2 * math.exp(-time / 20e-9) + generator.gauss(0, NOISE)
        for (frequency, amplitude), phase in zip(components, phases):
            value += amplitude * math.sin(2 * math.pi * frequency * time + phase)
        lines.append(row(time, value))
    return lines


# --------------------------------------------------------------------------
#  AC responses
# --------------------------------------------------------------------------
SWEEP = [1e5 * 10 ** (k / 40) for k in range(121)]   # ac dec 40 100k 100meg


def ideal_db(freq, fc):
    # prototype s^2 + 1.0977 s + 1.1025 with s -> wc/s, unity at high frequency
    s = 1j * freq / fc
    return 20 * math.log10(abs(1.1025 * s**2 / (1.1025 * s**2 + 1.0977 * s + 1)))


def response(fc, offset_db=0.0, top=math.inf):
    return [row(freq, ideal_db(freq, fc) + offset_db) for freq in SWEEP if freq <= top]


# --------------------------------------------------------------------------
#  Broken records
# --------------------------------------------------------------------------
def garbled():
    lines = two_tone(1, -30, -30)[:20]
    lines[7] = lines[7][:19] + "garbage \n"
    return lines


def one_column():
    return [f"{line.split()[0]} \n" for line in two_tone(1, -30, -30)[:20]]


def complex_vector():
    # wrdata v(out) after .ac writes real and imaginary parts
    lines = []
    for freq in SWEEP[:20]:
        s = 1j * freq / 4e6
        gain = s**2 / (s**2 + 1.0977 / 1.1025 * s + 1 / 1.1025)
        lines.append(f"{freq: .10e} {gain.real: .10e} {gain.imag: .10e} \n")
    return lines


# --------------------------------------------------------------------------
#  Wake-up and rejection records
# --------------------------------------------------------------------------
PROBE      = 10e6
WAKE_AT    = 0.5e-6
RELEASE_AT = 2.2e-6
SLOW_STEP  = 5e-9


def wake_output(tau, leak=0.01, length=8e-6, amplitude=0.1):
    # held at leak x amplitude until RELEASE_AT, then 1 - exp(-t/tau)
    rows = []
    for i in range(int(round(length / SLOW_STEP)) + 1):
        t = i * SLOW_STEP
        if t < RELEASE_AT:
            level = leak * amplitude if t >= WAKE_AT else 0.0
        else:
            level = amplitude * (1 - (1 - leak) * math.exp(-(t - RELEASE_AT) / tau))
        rows.append(row(t, VM + level * math.sin(2 * math.pi * PROBE * t)))
    return rows


def control(at, rising, length=8e-6, vdd=1.8):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [row(0, low), row(at, low), row(at + 1e-9, high), row(length, high)]


def two_band(band, leak, length=6e-6):
    rows = []
    for i in range(int(round(length / SLOW_STEP)) + 1):
        t = i * SLOW_STEP
        rows.append(row(t, 0.9 + band * math.sin(2 * math.pi * 10e6 * t)
                        + leak * math.sin(2 * math.pi * 0.4e6 * t + 0.3)))
    return rows


# --------------------------------------------------------------------------
#  Tap records for the ratio measurement
# --------------------------------------------------------------------------
TAP_PHASES = (0.7, 2.1)      # rad, of the 10 and 11 MHz tones in the reference tap


def ground(time):
    # the common node: a 10 MHz tone of its own and a 3 MHz wander
    return VM + 0.002 * math.sin(2 * math.pi * F1 * time + 0.3) + 0.02 * math.sin(2 * math.pi * 3e6 * time)


def tap(gains, shifts_deg, on_ground=False):
    # two tones on 0.97 V; each tone scaled and shifted against the reference tap
    lines = []
    for k in range(round((SETTLE + WINDOW) / STEP) + 1):
        time = k * STEP
        value = ground(time) if on_ground else VM
        for frequency, gain, shift, phase in zip((F1, F2), gains, shifts_deg, TAP_PHASES):
            value += 0.05 * gain * math.sin(2 * math.pi * frequency * time + phase + math.radians(shift))
        lines.append(row(time, value))
    return lines


def ground_record():
    return [row(k * STEP, ground(k * STEP)) for k in range(round((SETTLE + WINDOW) / STEP) + 1)]


# --------------------------------------------------------------------------
#  Mismatch runs
# --------------------------------------------------------------------------
def values_csv(samples, row="im3_mismatch"):
    # signoff sim spec/values.csv, with rows of no sample around the samples
    lines = ["row,where,value,unit,netlist\n", "im3,tt,-68.331,dBc,schematic\n"]
    for index, value in samples:
        lines.append(f"{row},tt sample {index},{value},dBc,schematic\n")
    lines.append("im3_stretch,tt,-68.331,dBc,schematic\n")
    return lines


# --------------------------------------------------------------------------
#  Block sweeps of the model fit
# --------------------------------------------------------------------------
# One gm_lin three times on one X sweep, in the column order of
# benches/model_blocks.sp: whole, aux at VM, main input at VM.
SWEEP_STEP  = 0.004
SWEEP_SPAN  = 0.32
MAIN_UNIT   = (1.2e-4, 3e-5, -2.0e-3, 1e-4, 5e-3)
CANC_UNIT   = (-1.2e-4, 2e-5, 2.1e-3, -1e-4, -4e-3)
TAP_GAINS   = (-0.46, -0.58)
LEVEL       = 1.0
TAP_LEVEL   = 0.95


def polynomial(coefficients, u):
    return sum(c * u ** (k + 1) for k, c in enumerate(coefficients))


def block_sweep(canc_moves=False, vectors=14, falling=True):
    # X ramps up from -SWEEP_SPAN and back down, as in the bench; a charging
    # current follows the ramp's sign and must cancel in the fit's average.
    lines = []
    points = round(2 * SWEEP_SPAN / SWEEP_STEP)
    ramp = [-SWEEP_SPAN + k * SWEEP_STEP for k in range(points + 1)]
    schedule = [(x, 1) for x in ramp] + [(SWEEP_SPAN, 0)] * 5
    if falling:
        schedule += [(x, -1) for x in reversed(ramp)]
    for k, (x, direction) in enumerate(schedule):
        b = LEVEL - 0.01 + 0.92 * x - 0.02 * x ** 3
        u = b - (LEVEL - 0.01)
        tap1, tapc = TAP_GAINS[0] * u, TAP_GAINS[1] * u
        charge = direction * 3e-7 * (1 + 10 * u ** 2)
        whole = [b, TAP_LEVEL + tap1, TAP_LEVEL + tapc,
                 2 * polynomial(MAIN_UNIT, tap1) + polynomial(CANC_UNIT, tapc) + 1e-7 + charge]
        main = [b, TAP_LEVEL + tap1, TAP_LEVEL + (0.1 * tapc if canc_moves else 0.0),
                2 * polynomial(MAIN_UNIT, tap1) - 2e-7 + charge]
        canc = [b, TAP_LEVEL, TAP_LEVEL + tapc, polynomial(CANC_UNIT, tapc) + 3e-7 - charge]
        values = ([x, LEVEL - 0.05] + whole + main + canc)[:vectors]
        time = k * 0.25e-6
        lines.append("".join(f"{time: .10e} {value: .10e} " for value in values) + "\n")
    return lines


CASE_LIST = {
    "im3_m30.txt":          lambda: two_tone(1, -30, -30),
    "im3_m60.txt":          lambda: two_tone(2, -60, -60),
    "im3_m40.txt":          lambda: two_tone(3, -40, -40),
    "im3_lower_worse.txt":  lambda: two_tone(4, -40, -50),
    "im3_upper_worse.txt":  lambda: two_tone(5, -50, -40),
    "im3_weak_f1.txt":      lambda: two_tone(6, -40, -40, tone_f1=TONE / 2),
    "im3_weak_f2.txt":      lambda: two_tone(7, -40, -40, tone_f2=TONE / 2),
    "im3_jitter.txt":       lambda: two_tone(8, -40, -40, jitter=0.2),
    "im3_im2_m35.txt":      lambda: two_tone(9, -40, -40, tone_f2=TONE / 2, second_dbc=-35),
    "resp_4mhz.txt":        lambda: response(4e6),
    "resp_1mhz.txt":        lambda: response(1e6),
    "resp_4p2mhz.txt":      lambda: response(4.2e6),
    "resp_4mhz_low.txt":    lambda: response(4e6, offset_db=-0.3),
    "resp_short.txt":       lambda: response(4e6, top=8e6),
    "garbled.txt":          garbled,
    "one_column.txt":       one_column,
    "complex.txt":          complex_vector,
    "empty.txt":            list,
    "wake_out_fast.txt":    lambda: wake_output(0.3e-6),
    "wake_out_slow.txt":    lambda: wake_output(0.6e-6),
    "wake_out_leaky.txt":   lambda: wake_output(0.3e-6, leak=10 ** (-30 / 20)),
    "wake_wake.txt":        lambda: control(WAKE_AT, rising=True),
    "wake_hold.txt":        lambda: control(RELEASE_AT, rising=False),
    "reject_source.txt":    lambda: two_band(0.1, 0.1),
    "reject_output.txt":    lambda: two_band(0.112, 0.001),
    "tap_main.txt":         lambda: tap((1, 1), (0, 0)),
    "tap_aux_f2_worse.txt": lambda: tap((1.26, 1.25), (2, -5)),
    "tap_aux_f1_worse.txt": lambda: tap((1.24, 1.2599), (-6, 1)),
    "tap_ground.txt":       ground_record,
    "tap_main_ground.txt":  lambda: tap((1, 1), (0, 0), on_ground=True),
    "tap_aux_ground.txt":   lambda: tap((1.26, 1.25), (2, -5), on_ground=True),
    "mm_five.csv":          lambda: values_csv([(1, -60), (2, -50), (3, -55), (4, -65), (5, -52)]),
    "mm_worst_first.csv":   lambda: values_csv([(1, -50.5), (2, -60), (3, -55)]),
    "mm_worst_last.csv":    lambda: values_csv([(3, -50.5), (1, -60), (2, -55)]),
    "mm_garbled.csv":       lambda: values_csv([(1, -60), (2, "n/a"), (3, -55)]),
    "mm_one.csv":           lambda: values_csv([(1, -60)]),
    "mm_other_row.csv":     lambda: values_csv([(1, -60), (2, -55)], row="im3_plain"),
    "model_dc_known.txt":   block_sweep,
    "model_dc_moving.txt":  lambda: block_sweep(canc_moves=True),
    "model_dc_short.txt":   lambda: block_sweep(vectors=13),
    "model_dc_rising.txt":  lambda: block_sweep(falling=False),
}


def write_cases(folder):
    os.makedirs(folder, exist_ok=True)
    for name, make in CASE_LIST.items():
        with open(os.path.join(folder, name), "w", newline="\n") as file:
            file.writelines(make())
    return list(CASE_LIST)


if __name__ == "__main__":
    write_cases(CASES)
