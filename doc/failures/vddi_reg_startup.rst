.. ==========================================================================
..  vddi_reg_startup.rst  --  reference start-up fooled by a false state
.. ==========================================================================

Reference start-up fooled by a false state
==========================================

The start-up of the reference first sensed NBR, the tail bias copied
from the core. A temperature sweep of the regulator at ss, 1.62 V with
passives low fell into a state with both emitters at 84 mV. The pnps were
off, each branch carried 0.6 uA through Rx alone, and the core amplifier
had no input headroom to leave it. That current kept NBR at 0.62 V, so
the start-up saw a running core and stayed off. The reference read
0.07 V at -40 and 60 C.

At ff and -40 C the same sensing device was too weak against the
pull-up. Its drain sat at 0.58 V, the start-up leaked 92 nA into PG and
the reference rose from 1.056 to 1.10 V.

Ms2 now senses EA itself, which reaches VBE only when the pnps conduct,
and it is four times wider (W = 4, L = 1). The false state cannot hold,
and the start-up node sits at 10 mV at ff, -40 C. The reference settles
within 1.1 us of the start of the 1 us supply ramp at tt and fast_hot,
and within 1.2 us at slow_cold (start-up bench, schematic).
