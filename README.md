# duffel-hpf

duffel-hpf is a hard macro for the baseband of a 1.8 V SKY130 radio or FMCW radar receiver. It is a tunable second-order, 1 dB-ripple Chebyshev gm-C high-pass filter whose cutoff is set to 1 or 4 MHz by a reference current. Each of its three transconductors cancels the third-order distortion of its differential pairs by feedforward: two unit transconductors driven through a gain -1 inverter amplifier, less one driven through a gain -18/14 inverter amplifier, leave 0.36 of one unit's gm. The pair gates take the amplifiers' outputs from a tap at half of each feedback string. Every unit takes VM, the switching point of a replica inverter, as its reference, and a regulator holds the inverters' supply VDDI so that VM sits near 1.0 V at every corner. A power-down input and a wake-up sequencer hold the filter at signal ground until its bias has settled.

This is the second revision on transistors, simulated from its schematics. It holds IM3 over the specification's whole range of process, supply and temperature, and the open parts are listed in `signoff/pending`. Nothing here is signed off until `signoff` ends with SIGNOFF PASS.

## 1. Block diagram

X and Y are separate nets. Gb and Gc deliver their current into X, Ga into Y, and out_sf reads X through the series gate of out_hold.

```
         C1 (70 x 70 um MIM)
  IN ---||--- X ----+------------+-------------+--> [out_hold] --> [out_sf] --> OUT
                    |            |             ^
                 [buf_a]      [buf_c]          |  Gb and Gc outputs
                    |            |             |
               [Ga gm_lin_n] [Gc gm_lin_n]-----+  (Gc: X to X, damping)
                    |                          |
                    v                          |
  Y ----------------+--------[buf_b]--[Gb gm_lin_p]
  |
  2.6 kohm lead resistor (res_high_po 5.73 x 44 um), then C2 (66 x 66 um MIM) to VSS

  hold_sw: X and Y to VMH while HOLD     vm_replica: VM, VMH for hold_sw alone, VMR for vddi_reg alone
  out_hold: out_sf's input parted from X and held at VM (through a 0.9 MHz low-pass) while HOLD
  bias: IREF switch and tail mirror (NB), NBF, both gated by PD
  vddi_reg: bandgap-referenced regulator for VDDI, sensing VMR, off in PD
  cas_bias: cascode gates NCAS (about VM + 0.27 V) and PCAS for the units' wide-swing mirrors
  hpf_seq (SystemVerilog, gated clock, routed in sky130hd): CLK, RST_N, WAKE -> PD, HOLD, READY
```

The transfer is H(s) = s^2 C1 C2 / (s^2 C1 C2 + s C2 Gc + Ga Gb), and IN to Y is band-pass.

## 2. Ports

The macro `hpf` (spice/hpf.spice) has the ports below.

| port | direction | function |
|------|-----------|----------|
| in   | input  | signal input, AC coupled through C1 |
| out  | output | filtered output, drives the next section's input |
| iref | input  | reference current sourced into the macro, 13.5 uA (1 MHz) to 85.9 uA (4 MHz) at tt |
| pd   | input  | power-down, active high |
| hold | input  | X and Y tied to signal ground and OUT held at signal ground, active high |
| vdd  | supply | 1.62 to 1.98 V |
| vss  | supply | ground |

The sequencer `hpf_seq` (rtl/hpf_seq.sv) has the ports below.

| port  | direction | function |
|-------|-----------|----------|
| clk   | input  | 10 MHz bench clock, gated inside |
| rst_n | input  | asynchronous reset, PD and HOLD high |
| wake  | input  | high releases PD, low asserts PD and HOLD at once |
| pd    | output | to the macro's pd |
| hold  | output | released 20 clock cycles (2.0 us) after PD |
| ready | output | high with the release of HOLD |

## 3. Results

The table gives every row of the specification with its limit, its figure at tt and at the worst corner, and its state. Every figure comes from signoff on the schematic netlists (the extracted layout and the model do not exist yet). The rows marked * were rerun bench by bench with `signoff sim` after the hold path and the out_sf change went in, and the others come from the whole run `signoff run signoff/hpf.toml` of the sources before them, on 2026-12-23. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, passives high) and fast_hot (ff, 1.98 V, 85 C, passives low).

| row | limit | tt | worst corner | view | state |
|-----|-------|----|--------------|------|-------|
| im3 * | <= -44 dBc | -54.7 | -49.3 (fast_hot) | schematic | met on the schematic |
| im3_mismatch (16 samples, tt) | <= -44 dBc | -59.6 to -48.4 | -48.4 (sample 7) | schematic | met on the schematic |
| im3_improvement (tt) * | >= 15 dB | 20.2 | 20.2 | schematic | met on the schematic |
| im3_stretch * | <= -55 dBc | -54.7 | -49.3 (fast_hot) | schematic | stretch, unmet |
| amp_ratio | -2 to 2 % | -0.80 | +1.60 (slow_cold) | schematic | met |
| fc_1mhz * | 0.99 to 1.01 MHz | 1.000 | 1.000 (tt) | schematic | met |
| fc_4mhz * | 3.96 to 4.04 MHz | 4.003 | 4.003 (tt) | schematic | met |
| gain_1mhz * | -0.5 to 0.5 dB | -0.049 | -0.065 (fast_hot) | schematic | met |
| peak_1mhz * | -0.5 to 0.5 dB | -0.35 | -0.46 (slow_cold) | schematic | met |
| gain_4mhz * | -0.5 to 0.5 dB | +0.12 | +0.35 (slow_cold) | schematic | met |
| peak_4mhz * | -0.5 to 0.5 dB | +0.05 | +0.38 (slow_cold) | schematic | met |
| noise_stretch (1 MHz setting) | <= 100 uVrms | 253 | 278 (slow_cold) | schematic, .noise | stretch, unmet |
| power (tt) * | <= 6 mW | 2.99 | 2.99 | schematic | met |
| pd_current (fast_hot) * | <= 2 uA | | 0.73 | schematic | met |
| wakeup * | <= 5 us | 2.60 | 3.00 (fast_hot) | schematic | met |
| hold_feedthrough (project row) * | <= -30 dB | -41.7 | -41.7 (tt) | schematic | met |
| function_typical (tt) * | >= 35 dB | 37.0 | 37.0 | schematic | met |
| function * | >= 35 dB | 37.0 | 36.4 (fast_hot) | schematic | met |
| stability * | >= 45 deg | 74.2 | 69.9 (fast_hot) | schematic | met |
| startup * | <= 10 us | 1.18 | 1.68 (slow_cold) | schematic | met |
The table gives every row of the specification with its limit, its figure at tt and at the worst corner, and its state. Every figure comes from `signoff run signoff/hpf.toml` on the schematic netlists (the extracted layout and the model do not exist yet), in a run of these sources on 2026-12-24. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, passives high) and fast_hot (ff, 1.98 V, 85 C, passives low).

| row | limit | tt | worst corner | view | state |
|-----|-------|----|--------------|------|-------|
| im3 | <= -44 dBc | -51.4 | -46.8 (fast_hot) | schematic | met on the schematic |
| im3_mismatch (16 samples, tt) | <= -44 dBc | -57.0 to -47.4 | -47.4 (sample 5) | schematic | met on the schematic |
| im3_improvement (tt) | >= 15 dB | 15.4 | 15.4 | schematic | met on the schematic |
| im3_stretch | <= -55 dBc | -51.4 | -46.8 (fast_hot) | schematic | stretch, unmet |
| amp_ratio | -2 to 2 % | +0.80 | +1.52 (slow_cold) | schematic | met |
| fc_1mhz | 0.99 to 1.01 MHz | 1.000 | 1.000 (tt) | schematic | met |
| fc_4mhz | 3.96 to 4.04 MHz | 4.002 | 4.002 (fast_hot) | schematic | met |
| gain_1mhz | -0.5 to 0.5 dB | +0.025 | +0.028 (fast_hot) | schematic | met |
| peak_1mhz | -0.5 to 0.5 dB | -0.14 | -0.41 (slow_cold) | schematic | met |
| gain_4mhz | -0.5 to 0.5 dB | +0.30 | +0.32 (fast_hot) | schematic | met |
| peak_4mhz | -0.5 to 0.5 dB | +0.36 | +0.40 (fast_hot) | schematic | met |
| noise_stretch (1 MHz setting) | <= 100 uVrms | 297 | 308 (fast_hot) | schematic, .noise | stretch, unmet |
| power (tt) | <= 6 mW | 2.84 | 2.84 | schematic | met |
| pd_current (fast_hot) | <= 2 uA | | 0.70 | schematic | met |
| wakeup | <= 5 us | 3.00 | 3.10 (fast_hot) | schematic | met |
| function_typical (tt) | >= 35 dB | 37.4 | 37.4 | schematic | met |
| function | >= 35 dB | 37.4 | 36.5 (slow_cold) | schematic | met |
| stability | >= 45 deg | 76.0 | 71.9 (fast_hot) | schematic | met |
| startup | <= 10 us | 1.42 | 1.99 (slow_cold) | schematic | met |
| model_im3 | -3 to 3 dB | | | | pending, model not built |
| seq_bench, seq_reset (Icarus) | 0 failures, 0 unknowns | 0, 0 | | RTL | met |
| seq_setup_slack, seq_hold_slack (routed, 5% derate) | >= 0 ns | 67.4, 0.155 | | routed sequencer | met |
| seq_violations (routed) | 0 | 0 | | routed sequencer | met |

The IM3 rows ask for the extracted transconductor, which is not drawn yet, so every IM3 figure above is from the schematic, and the rows marked met on the schematic are not signed off until the layout exists. Setup slack is timed at the kit's ss 100 C 1.60 V Liberty and hold slack at ff -40 C 1.95 V, both from the routed sequencer with its own extraction. The sequencer runs through d_cosim, which draws no supply current, so the power-down figure counts its kit drivers but not its flops. The noise figure is an estimate from .noise, and it includes the load section's noise. The plots below are from the earlier whole run.

The response at tt, from the same run, is shown below against the ideal response. Below about 1 MHz the 4 MHz setting falls at 20 dB a decade, because the output conductance of Ga puts a zero at gY / (2 pi C2).

![response at tt](doc/plots/response_tt.png)

The whole filter woken by the sequencer at tt is shown below. WAKE rises at 0.5 us, PD falls at 0.6 us and HOLD at 2.1 us.

![wake-up at tt](doc/plots/function_tt.png)

Both plots are made by `python3 doc/plots/plot_results.py build/signoff/hpf/spec` from the run's records.

## 4. Use

Two commands run on a fresh machine from the project's root. The first builds the netlists and the sequencer and simulates the filter at typical, printing its response figures and its rejection of a 0.4 MHz tone. The second runs the measurement tests and the whole sign-off of both configurations.

```
make sim
make test
```

`make test` is the project's test command, which `.ci/run` calls. It runs pytest on the measurement scripts, prints `signoff/pending`, draws gm_lin, and runs `signoff run` on signoff/gm_lin.toml and signoff/hpf.toml. Two longer records run outside CI: `make crossings` runs the main benches over the ten points of the range in doc/crossings.rst, and `make mismatch` runs im3 at tt with 100 mismatch samples and prints the worst, the mean and the spread.

The project needs these tools on the machine: ngspice 45 with XSPICE and its ivlng co-simulation library, xschem, Magic, Netgen, KLayout, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the sign-off command. Only a last line of SIGNOFF PASS from `signoff` means signed off. While rows stand in `signoff/pending`, it ends with SIGNOFF OPEN.

## 5. Sources

The sources are laid out as listed below.

| path | contents |
|------|----------|
| xschem/ | leaf cells as xschem schematics and symbols (inv_amp_1, inv_amp_c, vm_replica, unit_gm, cas_bias, buf, bias, vddi_reg, out_sf, hold_sw, out_hold) |
| spice/ | the levels above: gm_lin_n, gm_lin_p, hpf |
| layout/ | the Magic Tcl script that draws gm_lin_n and gm_lin_p |
| rtl/ | the sequencer |
| benches/ | one ngspice deck per bench, the sequencer driver and the block benches |
| measure/ | IM3 and IM2 by FFT, tone amplitude and tap ratio, the ideal response, wake-up envelope and rejection |
| mk/ | make fragments, the bench views of the section (sections.py), the LVS schematics, the grid's tables and the mismatch summary |
| tests/ | pytest tests of the measurements, their records in tests/cases, the planted faults in tests/faults |
| signoff/ | the configurations, the copy of the locked limits and the pending list |
| doc/ | the design review table, the crossing record, the layout, failure notes and plots |

The planted faults are `tests/faults/aux_gain_1.patch`, which builds the -18/14 amplifier with the -1 amplifier's resistor count and must fail amp_ratio, `tests/faults/seq_hold_with_pd.patch`, a sequencer that releases HOLD with PD, which must fail seq_bench, and `tests/faults/layout_cross.patch`, a common-centroid pair wired across in the layout, which must fail LVS.

The design is described in doc/design_review.rst, doc/crossings.rst, doc/vddi_reg.rst, doc/layout.rst and the failure notes in doc/failures/.
