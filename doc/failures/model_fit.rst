.. ==========================================================================
..  model_fit.rst  --  the filter model's first fits
.. ==========================================================================

Filter model fits that missed
=============================

The filter model (model/hpf_model.va, fitted by benches/model.py from
benches/model_blocks.sp) reached model_im3 within 3 dB at the three
corners only after the four misses below. Each figure comes from the
model bench or its block run at the named corner on the working tree
before the commit that brought the model, with the extracted gm_lin and
the transistor IM3 of the same run (-61.8 dBc at tt with 100 mV tones,
-72.1 dBc with 50 mV).

1. A DC sweep of the block deck did not converge. ngspice spent 10 to
   12 s on each point of ``dc`` over the six gm_lin copies and the load
   section, and raising itl2 made it slower, so the first model bench
   ran past 10 minutes in its block run. Fix: X is ramped over
   +-0.32 V in 2 us up and then down in a transient, and the fit takes
   the mean of the two directions, in which the charging currents that
   follow the ramp's sign cancel. The block run takes about 80 s.

2. The model's passband sat 0.5 dB under the transistors' at 10 MHz and
   its cutoff at 3.54 MHz at the transistors' IREF, with IM3 at
   -67.1 dBc (tt). Cause: the node capacitances of X and Y were taken
   with each gm_lin's output capacitance in them, and the gm_lin blocks
   of the model carry that capacitance too, so 0.62 pF stood twice on X.
   Fix: X and Y keep only the buffers', the output path's and the hold
   switch's capacitance and the wiring estimate. The passband then
   follows the transistors' within 0.16 dB from 5 to 20 MHz, and the
   cutoff reads 3.80 MHz.

3. With one lag for all three units the model read -63.5 to -64.2 dBc
   at tt and -78.7 dBc at 50 mV, 6.5 dB lower than the transistors at
   the second level. Cause: the main units are driven on their
   non-inverting gate and the cancelling unit on its inverting gate, so
   the common source moves with opposite sign, and at 10.5 MHz the main
   units lag their tap by 0.98 ns and the cancelling unit by 0.87 ns
   (tt), with 0.4% more gain in the cancelling unit. The cubic terms
   then cancel with a further 0.4 degrees of error. Fix: each unit's
   polynomial takes its own gain and lag from an AC run of the gm_lin
   with the other input at VM, and the DC curve keeps only its shape.

4. Charge terms fitted from half the difference of the two ramps, which
   were meant to carry the units' even-order charging at twice the
   signal frequency, brought tt within 0.2 dB at 100 mV but left
   fast_hot 6.3 dB off and once stopped the transient with "timestep too
   small": on the all-pass taps, whose edge is inverted, the charge
   became a negative capacitance on X. Their cubic part mostly repeated
   the units' lag, and removing it left tt 4 dB off. Fix: the charge
   terms were removed. The transistors' second-order product at OUT
   (-39 dBc at 21 MHz at tt) stays about 30 dB over the model's, which
   the model does not claim to follow.

At fast_hot the -1 amplifier's output saturates at one end of the DC
ramp, so its tap reaches only +0.073 V of the 0.1 V fitted elsewhere.
The fit keeps the points where the tap still follows X at half its slope
or more, and extrapolates the polynomial over the last 20% of the tap's
swing there.
