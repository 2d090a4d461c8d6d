# duffel-hpf

duffel-hpf is a hard macro for the baseband of a 1.8 V SKY130 radio or FMCW radar receiver. It is a tunable second-order, 1 dB-ripple Chebyshev gm-C high-pass filter whose cutoff is set to 1 or 4 MHz by a reference current. Each of its three transconductors cancels the third-order distortion of its differential pairs by feedforward: two unit transconductors driven through a gain -1 inverter amplifier, less one driven through a gain -18/14 inverter amplifier, leave 0.36 of one unit's gm. The pair gates take the amplifiers' outputs from a tap at half of each feedback string. Every unit takes VM, the switching point of a replica inverter, as its reference, and a regulator holds the inverters' supply VDDI so that VM sits near 1.0 V at every corner. A power-down input and a wake-up sequencer hold the filter at signal ground until its bias has settled.

This is the second revision on transistors. Every leaf cell of the section is drawn in Magic, and every filter bench simulates the project's own extraction of each one. layout/hpf.tcl places and wires the leaves with C1, C2, R1 and the lead resistor into the section, 297.6 x 325.6 um (0.097 mm2), which signoff/hpf_layout.toml holds to DRC, LVS and its 4 MHz response extracted whole. The sequencer is placed and routed in the build, and the pd, wakeup and function benches simulate its routed kit cells at transistor level on the filter's VDD. With the extracted cells it holds every row of the specification at every point of the ten-point grid, except that the wakeup run at ff, 1.98 V, -40 C failed its check (doc/crossings.rst). A Verilog-A model, fitted at each corner from block runs, follows the transistors' IM3 within 3 dB at tt and slow_cold and misses by 4.19 dB at fast_hot. The datasheet is doc/datasheet.rst. The open items are listed in `signoff/pending`, and nothing here is signed off until `signoff` ends with SIGNOFF PASS.

## 1. Block diagram

X and Y are separate nets. Gb and Gc deliver their current into X, Ga into Y, and out_sf reads X through the series gate of out_hold.

```
      R1 150 ohm   C1 (70 x 70 um MIM)
  IN --/\/\/---||--- X ----+------------+-------------+--> [out_hold] --> [out_sf] --> OUT
                    |            |             ^
                 [buf_a]      [buf_c]          |  Gb and Gc outputs
                    |            |             |
               [Ga gm_lin_n] [Gc gm_lin_n]-----+  (Gc: X to X, damping)
                    |                          |
                    v                          |
  Y ----------------+--------[buf_b]--[Gb gm_lin_p]
  |
  2.4 kohm lead resistor (res_high_po 5.73 x 40 um), then C2 (65 x 65 um MIM) to VSS

  hold_sw: X and Y to VMH while HOLD     vm_replica: VM, VMH for hold_sw alone, VMR for vddi_reg alone
  out_hold: out_sf's input parted from X and held at VM (through a 0.9 MHz low-pass) while HOLD
  bias: IREF switch and tail mirror (NB), NBF, both gated by PD
  vddi_reg: bandgap-referenced regulator for VDDI, sensing VMR, off in PD
  cas_bias: cascode gates NCAS (about VM + 0.27 V) and PCAS for the units' wide-swing mirrors
  hpf_seq (SystemVerilog, gated clock, routed in sky130hd, simulated from its cells): CLK, RST_N, WAKE -> PD, HOLD, READY
```

The transfer is H(s) = s^2 C1 C2 / (s^2 C1 C2 + s C2 Gc + Ga Gb), and IN to Y is band-pass. R1 (res_generic_po 5 x 15.6 um) in series with C1 turns Gc's delay, a negative capacitance on X, back into a positive one of R1 C1 Gc, and the lead resistor does the same for the Ga-Gb loop (doc/failures/gain_4mhz_damping_delay.rst).

## 2. Ports

The macro `hpf` (spice/hpf.spice) has the ports below.

| port | direction | function |
|------|-----------|----------|
| in   | input  | signal input, AC coupled through R1 and C1; the benches drive it from 50 ohm |
| out  | output | filtered output, drives the next section's input |
| iref | input  | reference current sourced into the macro, about 20 uA (1 MHz) and 92 uA (4 MHz) at tt, 14 to 27 uA and 65 to 127 uA over the ten grid points (make crossings on commit b5e25e1) |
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

The table gives the rows of the specification and of the project with their limits, their figures at tt and at the worst corner or grid point, and their state; doc/datasheet.rst gives the same table with each figure's view. The corner figures come from the CI run of commit f622596 in a fresh clone with an empty HOME on 2026-12-25 (`.ci/run`, 08:43 to 09:45 UTC, with nothing else running), with every leaf cell from the project's extraction of its drawn layout. signoff/hpf.toml ended SIGNOFF OPEN: every row held except model_im3 at fast_hot, which stands in `signoff/pending`. signoff labels every figure of that configuration "on the schematic", because its kind (models) judges no layout, but the cells in its benches are the extracted ones. The grid figures come from `make crossings` on commit b5e25e1, whose filter circuit is the same (doc/crossings.rst). The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, passives high) and fast_hot (ff, 1.98 V, 85 C, passives low).

| row | limit | tt | worst corner | worst of the ten grid points | state |
|-----|-------|----|--------------|------------------------------|-------|
| im3 | <= -44 dBc | -61.8 | -53.8 (slow_cold) | -50.2 (ff, 1.98 V, -40 C) | met |
| im3_mismatch (16 samples, tt) | <= -44 dBc | -62.4 to -52.5 | -52.5 (sample 11) | | met |
| im3_improvement (tt) | >= 15 dB | withdrawn | | withdrawn | met; figure withdrawn, the two filters shared one source in that run |
| im3_stretch | <= -55 dBc | -61.8 | -53.8 (slow_cold) | -50.2 | stretch, unmet |
| im3_ff_lv_hot (ff, 1.62 V, 85 C) | <= -44 dBc | | -54.0 | | met |
| im3_ff_hv_cold (ff, 1.98 V, -40 C) | <= -44 dBc | | -50.2 | | met |
| im3_ss_lv_hot (ss, 1.62 V, 85 C) | <= -44 dBc | | -55.2 | | met |
| amp_ratio | -2 to 2 % | -0.13 | -0.40 (fast_hot) | -0.74 (ff, 1.62 V, 85 C) | met |
| fc_1mhz | 0.99 to 1.01 MHz | 1.0001 | 0.9997 (fast_hot) | | met |
| fc_4mhz | 3.96 to 4.04 MHz | 4.002 | 4.002 (slow_cold) | | met |
| gain_1mhz | -0.5 to 0.5 dB | -0.37 | -0.41 (fast_hot) | -0.49 (ff, 1.62 V, -40 C) | met |
| peak_1mhz | -0.5 to 0.5 dB | -0.12 | -0.34 (slow_cold) | -0.34 (slow_cold) | met |
| gain_4mhz | -0.5 to 0.5 dB | +0.29 | +0.38 (fast_hot) | +0.49 (ss, 1.62 V, 85 C) | met |
| peak_4mhz | -0.5 to 0.5 dB | -0.05 | +0.22 (fast_hot) | -0.36 (ss, 1.98 V, -40 C) | met |
| peak_4mhz_ss_hv_cold (ss, 1.98 V, -40 C) | -0.5 to 0.5 dB | | -0.36 | | met |
| gain_4mhz_ss_lv_hot (ss, 1.62 V, 85 C) | -0.5 to 0.5 dB | | +0.49 | | met |
| noise_stretch (1 MHz setting) | <= 100 uVrms | 468 | 517 (fast_hot) | | stretch, unmet |
| power (tt) | <= 6 mW | 3.58 | 3.58 | | met |
| pd_current (fast_hot) | <= 2 uA | | 1.24 | | met |
| wakeup | <= 5 us | 2.60 | 3.00 (fast_hot) | 3.00 (fast_hot); failed its check at ff, 1.98 V, -40 C (HOLD after 19 clock periods, signoff/pending) | met at every other point |
| hold_feedthrough | <= -30 dB | -48.3 | -33.2 (slow_cold) | -30.8 (ss, 1.62 V, 85 C); failed its check at ff, 1.98 V, -40 C (HOLD after 19 clock periods, signoff/pending) | met at every other point |
| function_typical (tt) | >= 35 dB | 37.5 | 37.5 | | met |
| function | >= 35 dB | 37.5 | 36.1 (slow_cold) | | met |
| stability | >= 45 deg | 61.3 | 55.7 (fast_hot) | 52.5 (ff, 1.62 V, 85 C) | met |
| startup | <= 10 us | 1.62 | 1.70 (slow_cold) | | met |
| model_im3 | -3 to 3 dB | -1.80 | +4.19 (fast_hot) | | unmet (pending) |
| model_im3_own (project) | <= -44 dBc | -63.6 | -54.9 (slow_cold) | | met |
| model_peak (project, tt) | -0.5 to 0.5 dB | +0.05 | | | met |
| seq_bench, seq_reset (Icarus) | 0 failures, 0 unknowns | 0, 0 | | | met |
| seq_setup_slack, seq_hold_slack (routed, 5% derate) | >= 0 ns | 66.6, 0.159 | | | met |
| seq_violations (routed) | 0 | 0 | | | met |

The drawn cells' configurations ended SIGNOFF PASS in the same CI run, each with zero DRC errors and an LVS match, as listed below (doc/layout.rst).

| configuration | cells | rows, worst of the three corners | area (um2) |
|---------------|-------|----------------------------------|------------|
| gm_lin.toml | gm_lin_n, gm_lin_p | gm_lin_im3 -59.5 dBc (fast_hot, <= -47); planted layout fault caught | 13,936 each |
| blk_bias.toml | bias, cas_bias, vm_replica | bias_mirror -1.82 %, cas_bias_margin 0.187 V, vm_replica_z10 694 ohm | 898, 672, 1,074 |
| blk_signal.toml | buf, out_sf, out_hold, hold_sw | buf_gain 0.842, out_sf_gain 1.007, out_hold_feedthrough -55.4 dB, hold_sw_ron 1,115 ohm | 1,013, 4,704, 1,991, 340 |
| blk_vddi_reg.toml | vddi_reg | vddi_reg_vm 0.969 V | 24,347 |
| hpf_layout.toml | hpf, the drawn section | hpf_gain_4mhz +0.35 dB, hpf_peak_4mhz +0.15 dB (fast_hot), whole section extracted; planted lead-resistor short caught | 96,901 |

The planted circuit and logic faults of signoff/hpf.toml were caught in that run: aux_gain_1 fails amp_ratio, seq_hold_with_pd fails seq_bench, and mirror_length (the units' mirror at L = 3 um) fails model_peak. The rows with a point in their name keep the grid's tightest points in CI. Every response row holds its limit at every grid point, but the passband gains keep less than 0.1 dB of room at eight of them (signoff/pending, response_room). The noise figure is an estimate from .noise and includes the load section's noise. The stability bench opens the amplifier loops of gm_lin and the reference loop of vddi_reg on views cut from their extractions (mk/sections.py). `make mismatch` ran 100 samples at tt on commit 352c31c, with only gm_lin extracted: IM3 -48.8 dBc at worst (sample 88), -59.7 dBc mean, 2.89 dB sigma (doc/crossings.rst); it has not been run on the revision with every leaf extracted. CI took 3,750 s on 8 cores, over the 30 minutes that it aims at (signoff/pending, ci_time). The model and `make linearity` are described in doc/datasheet.rst, sections 8 and 10.

The plots below are from the records of the CI run of commit a778773, with only gm_lin extracted, and of `make linearity`; they have not been drawn again from the run with every leaf extracted.

![response at tt](doc/plots/response_tt.png)

![wake-up at tt](doc/plots/wakeup_tt.png)

![IM3 of the model](doc/plots/im3_model.png)

![function at tt](doc/plots/function_tt.png)

The drawn section and its gm_lin_n are shown below. C2 lies over the regulator's pnp and resistor arrays, which use no metal above met2, with its bottom plate on VSS as their shield.

![hpf section layout](doc/plots/hpf_layout.png)

![gm_lin_n layout](doc/plots/gm_lin_layout.png)

The result plots are made by `python3 doc/plots/plot_results.py build/signoff/hpf/spec build/linearity/linearity.csv` from a run's records, and the layout plots by `make layout-plot`.

## 4. Use

Two commands run on a fresh machine from the project's root. The first builds the netlists, routes the sequencer and writes its transistor netlist, and simulates the filter at typical, printing its response figures and its rejection of a 0.4 MHz tone. The second runs the measurement tests and the whole sign-off of every configuration.

```
make sim
make test
```

`make test` is the project's test command, which `.ci/run` calls. It runs pytest on the measurement scripts, the model fit and the Verilog-A blocks, prints `signoff/pending`, draws and extracts every cell and the section, and runs `signoff run` on every configuration in signoff/ side by side: hpf.toml (the specification's rows), hpf_layout.toml (the drawn section), gm_lin.toml and the three blk_*.toml of the drawn leaves, printing the others' reports after hpf's. The psrr bench of hpf.toml has no row yet, so `signoff run` leaves it out; `signoff sim signoff/hpf.toml psrr --corner CORNER` prints the supply rejection (doc/datasheet.rst, section 12). Three longer records run outside CI: `make crossings` runs the main benches over the ten points of the range in doc/crossings.rst, `make mismatch` runs im3 at tt with 100 mismatch samples and prints the worst, the mean and the spread, and `make linearity` sweeps the model's IM3 against tone level and placement at both settings and checks two points against the transistors (doc/datasheet.rst, section 8).

The project needs these tools on the machine: ngspice 45, OpenVAF, xschem, Magic, Netgen, KLayout, Icarus Verilog, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the sign-off command. Only a last line of SIGNOFF PASS from `signoff` means signed off. While rows stand in `signoff/pending`, it ends with SIGNOFF OPEN.

## 5. Sources

The sources are laid out as listed below.

| path | contents |
|------|----------|
| xschem/ | leaf cells as xschem schematics and symbols (inv_amp_1, inv_amp_c, vm_replica, unit_gm, cas_bias, buf, bias, vddi_reg, out_sf, hold_sw, out_hold) |
| spice/ | the levels above: gm_lin_n, gm_lin_p, hpf |
| layout/ | one Magic Tcl script per drawn leaf (gm_lin.tcl draws both polarities), the section assembly hpf.tcl, the shared drawing primitives draw.tcl and the extraction pex.tcl |
| rtl/ | the sequencer and its testbench |
| flow/ | the sequencer's flow configuration, constraints and timing scripts |
| benches/ | one ngspice deck per bench, the tuning search, the sequencer's scripts and the block benches |
| measure/ | IM3 and IM2 by FFT, tone amplitude and tap ratio, the ideal response, wake-up envelope and rejection |
| model/ | the Verilog-A filter model, its netlist and deck, and the fit of its parameters from block runs |
| mk/ | make fragments, the bench views of the section (sections.py), the LVS schematics, the sequencer's flow and transistor netlist (seq_netlist.py), the grid's tables and the mismatch summary |
| tests/ | pytest tests of the measurements, their records in tests/cases, the planted faults in tests/faults |
| signoff/ | the configurations, the copy of the locked limits and the pending list |
| doc/ | the design review table, the crossing record, the layout, failure notes and plots |

The planted faults in tests/faults are listed below. Each is a patch that signoff applies to a copy of the project, and each must fail its check.

| patch | configuration | fault | must fail |
|-------|---------------|-------|-----------|
| aux_gain_1.patch | hpf.toml | the -18/14 amplifier with 16 input and 8 + 8 feedback units in its schematic and drawn resistor map alike, so LVS still matches and its gain is -1 | amp_ratio |
| seq_hold_with_pd.patch | hpf.toml | a sequencer that releases HOLD with PD | seq_bench |
| mirror_length.patch | hpf.toml | the units' mirror at L = 3 um | model_peak |
| layout_cross.patch | gm_lin.toml | a common-centroid pair wired across in the layout | LVS |
| hpf_lead_short.patch | hpf_layout.toml | a met1 strip across the lead resistor's heads, joining Y and YLEAD | LVS |

The design is described in doc/design_review.rst, doc/crossings.rst, doc/vddi_reg.rst, doc/layout.rst and the failure notes in doc/failures/.
