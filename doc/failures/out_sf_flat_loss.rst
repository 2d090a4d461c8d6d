.. ==========================================================================
..  out_sf_flat_loss.rst  --  output follower into the next section
.. ==========================================================================

Output follower losing gain into the next section
=================================================

With OUT loaded by a second section at the same setting, which is about
280 uS at 10 MHz, the first plain nfet source follower gave a flat loss of
about 0.6 dB, and both gain rows missed. A super source follower reached
0.987 at 1 MHz and 0.982 at 10 MHz, limited by the follower's own gds, and
a two-stage Miller follower reached 0.988.

out_sf is now a flipped voltage follower whose drain is bootstrapped by an
lvt pfet one VSG above OUT, so the follower runs at constant VDS and its
gds costs no gain. It reads 1.007 at 10 MHz into that load at every corner,
with 75 to 85 degrees of loop margin and 1.4 fF at its input (block
benches blk_out_sf.sp and blk_stability_buffers.sp, schematic). Its second
stable state with both nfets off is broken by a one-unit keep-alive sink.
