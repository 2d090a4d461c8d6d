.. ==========================================================================
..  vm_fast_hot.rst  --  signal ground too high when fast and hot
.. ==========================================================================

Signal ground too high when fast and hot
========================================

With the inverters sized for VM of 0.97 V at slow_cold, VM reached 1.58 V
at fast_hot. The top of the swing at X then sat 0.19 V under VDD, the
mirror pfets of the units left saturation, and fast_hot missed im3
(-36.7 dBc), function (32.6 dB) and both peak rows (-0.57 and -0.63 dB).
An inverter's switching point follows VDD less one pfet VSG, so it moves
with both supply and process.

The inverters and the replica now take VDDI through a 410 ohm res_high_po
behind the header, decoupled by 1.8 pF. Their current is largest when
fast and hot, so the drop is largest there: VM is 1.43 V at fast_hot,
1.18 V at tt and 0.94 V at slow_cold. At fast_hot im3 went to -46.9 dBc,
function to 36.6 dB and the peak errors to -0.27 and +0.09 dB (tune, im3
and function benches at fast_hot, schematic, with C2 at 60 um). The tail
keeps 0.13 V at slow_cold.
