.. ==========================================================================
..  layout_rail_height.rst  --  out_sf rows cut off from their tap bars
.. ==========================================================================

out_sf rows cut off from their tap bars
=======================================

The first drawing of out_sf was clean in both DRC decks, but LVS found 28
nets in the layout against 11 in the schematic. Thirteen VDD source
columns of the upper M4 row and the dummies at both ends of both mirror
rows and of the bias strip each formed a net of their own.

The strip primitive ends the met1 of a rail net at the strip's own rail,
whose height follows from the number of buses on that side. The upper M4
row carries one source bus (N1), and it had been placed as if it carried
two, so its rail lay 0.66 um above the row below, and no tap bar had been
drawn between the two rows at all. The bias strip (M6, M7 and M8, fingers
of 2 um) sits beside M2 (fingers of 5 um) on the same bottom rail, so the
gates of its dummies ended on its own gate rail, 1.7 um below the tap bar
that both strips share. The same run also showed M2 drawn as
nfet_01v8 where the schematic has nfet_01v8_lvt.

A tap bar now runs between the two mirror rows, each row is placed from
the reach of its own bus count, the bias strip's dummy gates are carried
on to the shared tap bar, and M2 is drawn as an lvt device. LVS then
matched, first in a scratch configuration of the four signal-path cells
and then in ``signoff run signoff/blk_signal.toml``, which holds them
now.
