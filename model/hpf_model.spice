* ==========================================================================
*  hpf_model.spice  --  filter model around the Verilog-A blocks
* ==========================================================================
* The passives and the node capacitances are ideal elements with the
* values that the block runs measured. Ga and Gc share gm_lin_n's model
* card, Gb takes gm_lin_p's.

.subckt hpf_model in out

* input resistor and integrating capacitors
r1      in    in1   {r1}
c1      in1   x     {c1}
rlead   y     ylead {rlead}
c2      ylead 0     {c2}

* node capacitance of X and Y, every block on the node included
cx      x     0     {cx}
cy      y     0     {cy}

* transconductors
nga     x     y     gm_lin_n_model
ngb     y     x     gm_lin_p_model
ngc     x     x     gm_lin_n_model

* output follower into the next section
nout    x     out   out_follower

.ends hpf_model
