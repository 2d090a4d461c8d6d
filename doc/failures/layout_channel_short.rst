.. ==========================================================================
..  layout_channel_short.rst  --  TAP1 shorted to an amplifier output
.. ==========================================================================

TAP1 shorted to an amplifier output in the channel
==================================================

The risers of the channel between the pair array and the resistor array
were put in a new order, the -1 amplifier's nets on the left and the
other amplifier's on the right (layout_tap_coupling). The layout stayed
clean in both DRC decks, but LVS found 33 nets against 34, with TAP1 and
the outputs of both amplifiers in one net (``signoff extract
signoff/gm_lin.toml gm_lin_n``).

The four short risers that bring Mp's SUM and output buses down to the
MIM feeders were placed from the right edge of the caps. With TAP1 now
first in the channel, the last of them, OC, lay on TAP1's riser over the
same heights, and two met3 lines of different nets that overlap are no
spacing error. A second hazard of the same kind was found while looking
for it: a met2 line that comes into the channel from the left passes the
risers of the nets placed before its own, so it shorts to any track of
the resistor array that comes out at the same height. The pair gate buses
were level with such a track region.

Mp's risers are now placed from the channel's left edge, and the script
stops if they no longer clear the caps. The pair array is placed so that
its gate buses, like every other line from the left, are level with a
resistor row, and the script checks each of those lines against the track
regions that reach the channel before it draws the risers.
