.. ==========================================================================
..  index.rst  --  design failure notes
.. ==========================================================================

Design failure notes
====================

Each note gives a failure met while the filter was built and revised,
its cause and its fix. Each note names the command, bench and corner of
its figures, which were taken on the revision of that time (schematic
netlists before the cells were drawn, extractions after). The current
figures of every row are those of the sign-off run in the README.

.. toctree::

   amp_ratio_count
   header_leakage
   amp_phase_margin
   hold_feedthrough
   rejection_output_conductance
   iref_switch
   vm_fast_hot
   peak_spread
   out_sf_flat_loss
   cosim_single_run
   out_sf_load_distortion
   hold_gate_follower_input
   hold_vm_ripple
   hold_input_floating
   vddi_reg_core_headroom
   vddi_reg_startup
   vddi_impedance
   vm_reference_level
   amp_ratio_regulator
   vddi_reg_mismatch
   mirror_headroom
   unit_offset
   quarter_tap
   vm_tone
   amp_ratio_strings
   wakeup_regulator_slew
   out_sf_loop_margin
   peak_ss_hv_cold
   layout_tap_coupling
   layout_channel_short
   layout_string_load
   pex_merge_mismatch
   gain_4mhz_damping_delay
   model_fit
   seq_count_timestep
   stopband_shape
   layout_mim_via_spacing
   layout_dummy_resistor_heads
   layout_rail_height
   hold_gate_coupling
   vddi_reg_resistor_heads
   resistor_heads_schematics
   layout_hpf_rails
   layout_hpf_c1_plates
   layout_hpf_junction_area
   fault_build_assembly
   low_source_impedance
   out_capacitance
