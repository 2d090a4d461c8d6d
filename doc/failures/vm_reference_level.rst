.. ==========================================================================
..  vm_reference_level.rst  --  one VM level for every supply and temperature
.. ==========================================================================

One VM level for every supply and temperature
=============================================

The first reference was flat at 1.05 V. With it, im3 read -44.0 dBc at
ff_lv_hot (ff, 1.62 V, 85 C), on the limit, and -46.4 dBc at ss_hot, while
the 4 MHz peak error at fast_hot rose from +0.09 to +0.45 dB. Plain
ngspice reruns of the im3 deck with R3 shortened to give VM = 1.00 V read
-46.3 dBc at ff_lv_hot, -48.2 dBc at ss_hot and -47.1 dBc at fast_hot.
At 1.62 V the top of the swing at X needs VM low, and at 1.98 V the
inverters need VM high for their current, which sets their excess phase
and so the peak.

A reference falling 0.55 mV/K (Rx shortened to 85 kohm) gave VM = 1.016 V
and -45.8 dBc at ff_lv_hot, but also VM = 1.019 V at fast_hot, where the
4 MHz peak error reached +0.50 dB, and +0.55 dB at ff, 1.98 V, 85 C with
passives high (tune at each corner, schematic).

The core is flat again, and Rv (387 kohm from VDD, opened in power-down)
adds 0.2 of VDD to the reference. VM is now 1.017 V at ff_lv_hot and
1.086 V at fast_hot. im3 reads -45.8 and -46.8 dBc there, and the peak
error at fast_hot +0.40 dB (tune and a copy of the im3 deck, schematic).

At ff, 1.98 V and -40 C im3 reads -37.2 dBc, and neither VM = 1.10 nor
1.15 V moves it by more than 0.3 dB. The filter with the old header and
drop resistor reads -38.7 dBc there, so this miss does not come from VM.
It is recorded in doc/crossings.rst.
