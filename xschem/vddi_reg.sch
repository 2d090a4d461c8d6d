v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vm}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vddi}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mi1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {local inverter for PD_B} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mi2
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {L=0.35: 50 nA less leakage in power-down} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mpass
L=0.25
W=300
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=vddi}
C {devices/lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {pass device: W=300 and L=0.25 give the most gm at 180 uA for the 10 MHz impedance of VDDI, and still leak under 0.1 nA in power-down at fast_hot} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=Cc model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l13 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 900 30 0 0 {name=l14 sig_type=std_logic lab=vddi}
T {5 pF Miller capacitor: crossover near 1.5 MHz, and above it the gate follows VDDI, so the pass device loads VDDI like a diode} 840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=Cdec model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l15 sig_type=std_logic lab=vddi}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l16 sig_type=std_logic lab=vss}
T {5 pF for load steps; at 10 MHz the pass device's gm sets the impedance of VDDI} 1140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=Me1
L=1
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 190 0 0 {name=l17 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} -20 220 0 1 {name=l18 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=et}
C {devices/lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=vss}
T {pair on VM: VM above the reference raises the pass gate} -60 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=Me2
L=1
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 190 0 0 {name=l21 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 280 220 0 1 {name=l22 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 320 250 0 0 {name=l23 sig_type=std_logic lab=et}
C {devices/lab_pin.sym} 320 220 0 0 {name=l24 sig_type=std_logic lab=vss}
T {pair on the reference, matched to Me1} 240 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 220 0 0 {name=Me3
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 250 0 0 {name=l25 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 580 220 0 1 {name=l26 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 620 190 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 220 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {mirror load} 540 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 220 0 0 {name=Me4
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 250 0 0 {name=l29 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 880 220 0 1 {name=l30 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 920 190 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 220 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {matched to Me3; gp swings down to about 0.3 V, so the pass device sits fully on in dropout} 840 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=Me5
L=2
W=48
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l33 sig_type=std_logic lab=et}
C {devices/lab_pin.sym} 1180 220 0 1 {name=l34 sig_type=std_logic lab=nbr}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l36 sig_type=std_logic lab=vss}
T {tail, 24 x Mnb, about 26 uA at tt: slews the 5 pF Miller capacitor at 5 V/us, so VDDI is up 0.3 us after PD falls} 1140 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 440 0 0 {name=Mpa
L=2
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 0 {name=l37 sig_type=std_logic lab=ea}
C {devices/lab_pin.sym} -20 440 0 1 {name=l38 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 410 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 440 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {core mirror: lvt and W=24 so it still carries 10 uA at ss, -40 C and 1.62 V; L=8 matched better but slowed the start-up to 4 us} -60 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 440 0 0 {name=Mpb
L=2
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 470 0 0 {name=l41 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 280 440 0 1 {name=l42 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 410 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 440 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {matched to Mpa} 240 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 440 0 0 {name=Mpc
L=2
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 470 0 0 {name=l45 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 580 440 0 1 {name=l46 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 620 410 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 440 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {output copy into R3} 540 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 440 0 0 {name=Mpt
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 470 0 0 {name=l49 sig_type=std_logic lab=nbr}
C {devices/lab_pin.sym} 880 440 0 1 {name=l50 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 920 410 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 440 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {bias copy, 1/12 of the core branch into Mnb} 840 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=Mnb
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 410 0 0 {name=l53 sig_type=std_logic lab=nbr}
C {devices/lab_pin.sym} 1180 440 0 1 {name=l54 sig_type=std_logic lab=nbr}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l56 sig_type=std_logic lab=vss}
T {tail diode: the tails do not depend on IREF} 1140 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 660 0 0 {name=Qa[1:0]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 690 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 660 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 630 0 0 {name=l59 sig_type=std_logic lab=ea}
T {2 units: the model's 13% of IS mismatch per unit is 3.4 mV of VBE} -60 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 300 660 0 0 {name=Qb[15:0]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 690 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 660 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 630 0 0 {name=l62 sig_type=std_logic lab=e2}
T {16 units: dVBE = VT ln 8, 54 mV at 27 C} 240 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 660 0 0 {name=R1[3:0]
W=1.41
L=12.845
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 690 0 0 {name=l63 sig_type=std_logic lab=n1[2:0],e2}
C {devices/lab_pin.sym} 600 630 0 0 {name=l64 sig_type=std_logic lab=eb,n1[2:0]}
C {devices/lab_pin.sym} 580 660 0 1 {name=l65 sig_type=std_logic lab=vss}
T {12.9 kohm: PTAT part, about 4 uA. 4 straight units; each unit's heads add 0.28 kohm, so the units are 12.845 um, not 13.75} 540 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 660 0 0 {name=Rxa[13:0]
W=0.69
L=18.85
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 690 0 0 {name=l66 sig_type=std_logic lab=nxa[12:0],vss}
C {devices/lab_pin.sym} 900 630 0 0 {name=l67 sig_type=std_logic lab=ea,nxa[12:0]}
C {devices/lab_pin.sym} 880 660 0 1 {name=l68 sig_type=std_logic lab=vss}
T {131 kohm, 10 x R1: adds VBE / R so that the branch current gives a flat reference. 14 straight units; each unit's heads add 0.51 kohm, so the units are 18.85 um, not 19.86} 840 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 660 0 0 {name=Rxb[13:0]
W=0.69
L=18.85
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 690 0 0 {name=l69 sig_type=std_logic lab=nxb[12:0],vss}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l70 sig_type=std_logic lab=eb,nxb[12:0]}
C {devices/lab_pin.sym} 1180 660 0 1 {name=l71 sig_type=std_logic lab=vss}
T {matched to Rxa, unit for unit} 1140 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=R3[9:0]
W=0.69
L=18.87
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 910 0 0 {name=l72 sig_type=std_logic lab=n3[8:0],vss}
C {devices/lab_pin.sym} 0 850 0 0 {name=l73 sig_type=std_logic lab=ref,n3[8:0]}
C {devices/lab_pin.sym} -20 880 0 1 {name=l74 sig_type=std_logic lab=vss}
T {94 kohm sets the reference at 1.05 V at 1.8 V; a ratio to Rxa, so it holds at either resistor corner. 10 units of 18.87 um with their heads} -60 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 880 0 0 {name=Rv[41:0]
W=0.69
L=18.465
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 910 0 0 {name=l75 sig_type=std_logic lab=nv[40:0],ref}
C {devices/lab_pin.sym} 300 850 0 0 {name=l76 sig_type=std_logic lab=rvt,nv[40:0]}
C {devices/lab_pin.sym} 280 880 0 1 {name=l77 sig_type=std_logic lab=vss}
T {387 kohm from VDD: the reference rises 0.2 V per volt of VDD, 1.015 V at 1.62 V and 1.085 V at 1.98 V, so the swing keeps its headroom at low supply. 42 units of 18.465 um with their heads} 240 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 880 0 0 {name=Mrv
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 910 0 0 {name=l78 sig_type=std_logic lab=rvt}
C {devices/lab_pin.sym} 580 880 0 1 {name=l79 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 620 850 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 880 0 0 {name=l81 sig_type=std_logic lab=vdd}
T {opens Rv in power-down} 540 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 880 0 0 {name=Mo1
L=2
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 850 0 0 {name=l82 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 880 880 0 1 {name=l83 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 920 910 0 0 {name=l84 sig_type=std_logic lab=ot}
C {devices/lab_pin.sym} 920 880 0 0 {name=l85 sig_type=std_logic lab=vss}
T {core amplifier: forces EA = EB; lvt, its inputs sit at VBE; its offset reaches VM 5.6 times, so W=20, L=2} 840 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 880 0 0 {name=Mo2
L=2
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l86 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1180 880 0 1 {name=l87 sig_type=std_logic lab=ea}
C {devices/lab_pin.sym} 1220 910 0 0 {name=l88 sig_type=std_logic lab=ot}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l89 sig_type=std_logic lab=vss}
T {matched to Mo1} 1140 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=Mo3
L=4
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l90 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} -20 1100 0 1 {name=l91 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l93 sig_type=std_logic lab=vdd}
T {load near the core mirror's current density, so od sits near pg} -60 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1100 0 0 {name=Mo4
L=4
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1130 0 0 {name=l94 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 280 1100 0 1 {name=l95 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l97 sig_type=std_logic lab=vdd}
T {matched to Mo3} 240 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=Mo5
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l98 sig_type=std_logic lab=ot}
C {devices/lab_pin.sym} 580 1100 0 1 {name=l99 sig_type=std_logic lab=nbr}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l101 sig_type=std_logic lab=vss}
T {tail, 1 x Mnb} 540 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=Ms1
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l102 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 880 1100 0 1 {name=l103 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 920 1130 0 0 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1100 0 0 {name=l105 sig_type=std_logic lab=vss}
T {start-up pull-down on pg} 840 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=Ms2
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l106 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1180 1100 0 1 {name=l107 sig_type=std_logic lab=ea}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l109 sig_type=std_logic lab=vss}
T {releases the start-up once EA reaches VBE; sensing NBR failed, because the state with the pnps off keeps NBR up} 1140 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=Ms3
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l110 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} -20 1320 0 1 {name=l111 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l113 sig_type=std_logic lab=vdd}
T {weak pull-up, under 1 uA, off in power-down} -60 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1320 0 0 {name=Mx1
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1350 0 0 {name=l114 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 280 1320 0 1 {name=l115 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 320 1290 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1320 0 0 {name=l117 sig_type=std_logic lab=vdd}
T {pg to VDD in power-down} 240 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1320 0 0 {name=Mx2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1290 0 0 {name=l118 sig_type=std_logic lab=nbr}
C {devices/lab_pin.sym} 580 1320 0 1 {name=l119 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 620 1350 0 0 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l121 sig_type=std_logic lab=vss}
T {NBR to VSS in power-down} 540 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1320 0 0 {name=Mx3
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1290 0 0 {name=l122 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 880 1320 0 1 {name=l123 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 920 1350 0 0 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1320 0 0 {name=l125 sig_type=std_logic lab=vss}
T {start-up held off in power-down} 840 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1320 0 0 {name=Mx4
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1350 0 0 {name=l126 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1180 1320 0 1 {name=l127 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1220 1290 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1320 0 0 {name=l129 sig_type=std_logic lab=vdd}
T {pass gate to VDD in power-down} 1140 1365 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1540 0 0 {name=Cw1
m=1
value=5f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 0 1510 0 0 {name=l130 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l131 sig_type=std_logic lab=vss}
T {estimated wire load} -60 1585 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1540 0 0 {name=Cw2
m=1
value=5f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 300 1510 0 0 {name=l132 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 300 1570 0 0 {name=l133 sig_type=std_logic lab=vss}
T {estimated wire load} 240 1585 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1540 0 0 {name=Cw3
m=1
value=3f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 600 1510 0 0 {name=l134 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l135 sig_type=std_logic lab=vss}
T {estimated wire load} 540 1585 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1540 0 0 {name=Cw4
m=1
value=3f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 900 1510 0 0 {name=l136 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 900 1570 0 0 {name=l137 sig_type=std_logic lab=vss}
T {estimated wire load} 840 1585 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1540 0 0 {name=Cw5
m=1
value=10f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 1200 1510 0 0 {name=l138 sig_type=std_logic lab=vddi}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l139 sig_type=std_logic lab=vss}
T {estimated wire load} 1140 1585 0 0 0.2 0.2 {}
T {vddi_reg.sch  --  VDDI regulator holding VM at a bandgap reference} -400 1780 0 0 0.3 0.3 {}
