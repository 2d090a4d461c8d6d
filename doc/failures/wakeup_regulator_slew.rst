.. ==========================================================================
..  wakeup_regulator_slew.rst  --  HOLD released before VDDI settled
.. ==========================================================================

HOLD released before VDDI settled
=================================

After the VDDI regulator replaced the header, hold_feedthrough read -8
to -15 dB against the -30 dB row (wakeup bench, schematic). The error
amplifier of vddi_reg had a 6.6 uA tail, which slews its 5 pF Miller
capacitor at about 1.3 V/us. VDDI, and VM and VMH with it, were still
rising during the last 0.5 us of HOLD, so the hold levels moved inside
the window that the row measures, and the wake-up ran close to the 1.5 us
HOLD count.

The error amplifier's tail is now four times wider (about 26 uA at tt),
which slews the Miller capacitor at about 5 V/us, so VDDI is up about
0.3 us after PD falls. The sequencer's count was raised from 15 to 20
cycles (2.0 us at the 10 MHz bench clock), which leaves the hold levels
settled before the measured window. The regulator's loop margin is
unchanged within a degree (stability bench). After the fix the grid run
of commit 6291055 reads wake-up times of 2.4 to 2.9 us and feedthroughs
of -45.0 to -58.0 dB at all ten points (wakeup bench, schematic,
doc/crossings.rst).
