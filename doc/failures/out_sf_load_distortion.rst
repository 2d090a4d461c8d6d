.. ==========================================================================
..  out_sf_load_distortion.rst  --  output follower distorting at low bias
.. ==========================================================================

Output follower distorting at low bias
======================================

In the im3 bench at slow_cold OUT read -56.8 dBc against -63.4 dBc at X,
and at the ss_hot crossing (ss, 1.62 V, 85 C, passives high) out_sf alone
added -54.0 dBc. Taken as OUT less the gain times X at each product, the
follower's own IM3 was -76.6 dBc at tt but -59.2 dBc at slow_cold (im3
bench, schematic). The block bench blk_out_sf showed the same trend with
NBF: -70 dBc at 10 uA and -61 dBc at 7 uA at slow_cold.

NBF comes from a resistor on VDDI and is 7.0 to 7.2 uA at slow_cold and
ss_hot, so the shunt M2 carried 85 uA against the 59 uA peak current of the
next section. The gate swing that M2 then needs is strongly nonlinear, and
it reaches OUT through the current that M1 must feed into the 1.47 pF
compensation, which moves M1's VGS by that current over gm1. Wider M1 or M2
and a quieter bias node changed nothing, while more drain current did.

The drain source M4 is now 25.5 units of M5 (W = 204 um), so M1 and M2 run
1.6 times higher at every corner, for 0.16 mW more at tt (blk_out_sf).
out_sf and its
input gate together now add -65.2 dBc at slow_cold and -65.9 dBc at ss_hot
(im3 bench, schematic). The price is headroom. In blk_out_sf at
slow_cold with 7 uA the bottom of the swing leaves M2 at the edge of
saturation (8 mV short with VM at 0.97 V), and with VM at 0.94 V the
follower's IM3 falls to -60 dBc.
