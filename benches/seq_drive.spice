* ============================================================================
* seq_drive.spice  Sequencer co-simulation with kit cell drivers
* ============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt seq_drive clk rst_n wake pd hold ready vdd vss

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------

abridge_in [clk rst_n wake] [clk_d rst_n_d wake_d] seq_in_bridge
.model seq_in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* ----------------------------------------------------------------------------
* RTL in Icarus
* ----------------------------------------------------------------------------

* ngspice lower-cases the sim_args path, so the compiled file is named in
* lower case. Ports map in RTL order, inputs first.
aseq [clk_d rst_n_d wake_d] [pd_d hold_d ready_d] seq_model
.model seq_model d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/rtl/hpf_seq"]

* ----------------------------------------------------------------------------
* Output bridges
* ----------------------------------------------------------------------------

abridge_out [pd_d hold_d ready_d] [pd_a hold_a ready_a] seq_out_bridge
.model seq_out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* ----------------------------------------------------------------------------
* Kit inverter pairs
* ----------------------------------------------------------------------------

*      A       VGND VNB VPB VPWR Y
xpd1   pd_a    vss  vss vdd vdd  pd_n    sky130_fd_sc_hd__inv_2
xpd2   pd_n    vss  vss vdd vdd  pd      sky130_fd_sc_hd__inv_2
xhold1 hold_a  vss  vss vdd vdd  hold_n  sky130_fd_sc_hd__inv_2
xhold2 hold_n  vss  vss vdd vdd  hold    sky130_fd_sc_hd__inv_2
xrdy1  ready_a vss  vss vdd vdd  ready_n sky130_fd_sc_hd__inv_2
xrdy2  ready_n vss  vss vdd vdd  ready   sky130_fd_sc_hd__inv_2

.ends seq_drive
