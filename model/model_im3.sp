* model_im3: two-tone IM3 and response of the filter model
* ==========================================================================
*  model_im3.sp  --  the model at one tone level, and its response
* ==========================================================================
* benches/model.py writes the fitted cards and sets the tones before the run.
.param tone_v=0.1 f1=10e6 f2=11e6
.include model_cards.spice
.include hpf_model.spice

* two tones in series behind 50 ohm
vtone1  src1 0    dc 0 ac 1 sin(0 {tone_v} {f1})
vtone2  src  src1 dc 0 sin(0 {tone_v} {f2})
rsrc    src  in 50
xdut    in out hpf_model

.control
set num_threads=1
pre_osdi hpf_model.osdi

* response, on the tune bench's grid
ac dec 40 1e4 1e8
wrdata model_resp.txt vdb(out)
destroy all

* two tones, 2 us to settle and a 2 us window, as on the transistors
tran 0.5n 4u 0 0.5n
linearize v(out)
wrdata model_im3.txt v(out)
.endc
.end
