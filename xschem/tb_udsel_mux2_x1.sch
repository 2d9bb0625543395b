v {xschem version=3.4.7 file_version=1.2
* tb_udsel_mux2_x1: udsel_mux2_x1 biased by udsel_bias, DC operating point for D0=1 and D0=0
* with S=0 and D1 opposite; typ corner of the kit's model libraries.
}
G {}
K {}
V {}
S {}
E {}
T {udsel_mux2_x1 + udsel_bias: DC operating point, D0 = 1 then D0 = 0 (S = 0, D1 = !D0)} -420 -260 0 0 0.3 0.3 {}
T {data: VCC / VCC - sw;  select: one Vbe (vbe) below the data levels;  PD = 0} -420 -230 0 0 0.25 0.25 {}
C {udsel_mux2_x1.sym} 0 0 0 0 {name=x1 selft=1}
C {udsel_bias.sym} 0 300 0 0 {name=x2 selft=1}
C {devices/lab_pin.sym} -80 -80 0 0 {name=p1 sig_type=std_logic lab=D0_P}
C {devices/lab_pin.sym} -80 -60 0 0 {name=p2 sig_type=std_logic lab=D0_N}
C {devices/lab_pin.sym} -80 -40 0 0 {name=p3 sig_type=std_logic lab=D1_P}
C {devices/lab_pin.sym} -80 -20 0 0 {name=p4 sig_type=std_logic lab=D1_N}
C {devices/lab_pin.sym} -80 0 0 0 {name=p5 sig_type=std_logic lab=S_P}
C {devices/lab_pin.sym} -80 20 0 0 {name=p6 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} -80 40 0 0 {name=p7 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} -80 60 0 0 {name=p8 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 80 -80 0 1 {name=p9 sig_type=std_logic lab=Z_P}
C {devices/lab_pin.sym} 80 -60 0 1 {name=p10 sig_type=std_logic lab=Z_N}
C {devices/lab_pin.sym} 80 -40 0 1 {name=p11 sig_type=std_logic lab=VCC}
C {devices/gnd.sym} 80 -20 0 0 {name=l12 lab=GND}
C {devices/lab_pin.sym} -80 280 0 0 {name=p13 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 80 280 0 1 {name=p14 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 80 300 0 1 {name=p15 sig_type=std_logic lab=VCC}
C {devices/gnd.sym} 80 320 0 0 {name=l16 lab=GND}
C {devices/vsource.sym} -700 0 0 0 {name=VVCC value="\{vcc\}" savecurrent=false}
C {devices/lab_pin.sym} -700 -30 0 0 {name=p17 sig_type=std_logic lab=VCC}
C {devices/gnd.sym} -700 30 0 0 {name=l18 lab=GND}
C {devices/vsource.sym} -620 0 0 0 {name=VD0P value="\{vcc - sw*(1-d0)\}" savecurrent=false}
C {devices/lab_pin.sym} -620 -30 0 0 {name=p19 sig_type=std_logic lab=D0_P}
C {devices/gnd.sym} -620 30 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} -540 0 0 0 {name=VD0N value="\{vcc - sw*d0\}" savecurrent=false}
C {devices/lab_pin.sym} -540 -30 0 0 {name=p21 sig_type=std_logic lab=D0_N}
C {devices/gnd.sym} -540 30 0 0 {name=l22 lab=GND}
C {devices/vsource.sym} -460 0 0 0 {name=VD1P value="\{vcc - sw*(1-d1)\}" savecurrent=false}
C {devices/lab_pin.sym} -460 -30 0 0 {name=p23 sig_type=std_logic lab=D1_P}
C {devices/gnd.sym} -460 30 0 0 {name=l24 lab=GND}
C {devices/vsource.sym} -700 160 0 0 {name=VD1N value="\{vcc - sw*d1\}" savecurrent=false}
C {devices/lab_pin.sym} -700 130 0 0 {name=p25 sig_type=std_logic lab=D1_N}
C {devices/gnd.sym} -700 190 0 0 {name=l26 lab=GND}
C {devices/vsource.sym} -620 160 0 0 {name=VSP value="\{vcc - vbe - sw*(1-s)\}" savecurrent=false}
C {devices/lab_pin.sym} -620 130 0 0 {name=p27 sig_type=std_logic lab=S_P}
C {devices/gnd.sym} -620 190 0 0 {name=l28 lab=GND}
C {devices/vsource.sym} -540 160 0 0 {name=VSN value="\{vcc - vbe - sw*s\}" savecurrent=false}
C {devices/lab_pin.sym} -540 130 0 0 {name=p29 sig_type=std_logic lab=S_N}
C {devices/gnd.sym} -540 190 0 0 {name=l30 lab=GND}
C {devices/vsource.sym} -460 160 0 0 {name=VPD value="0" savecurrent=false}
C {devices/lab_pin.sym} -460 130 0 0 {name=p31 sig_type=std_logic lab=PD}
C {devices/gnd.sym} -460 190 0 0 {name=l32 lab=GND}
C {devices/code_shown.sym} -700 300 0 0 {name=MODEL only_toplevel=true
format="tcleval( @value )"
value="
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
"}
C {devices/code_shown.sym} 250 -200 0 0 {name=NGSPICE only_toplevel=true
value="
.param vcc=2.5 sw=0.36 vbe=0.9 d0=1 d1=0 s=0
.control
op
let vdiff_a = v(z_p) - v(z_n)
echo RESULT vdiff_d0_1 $&vdiff_a
alterparam d0=0
alterparam d1=1
reset
op
let vdiff_b = v(z_p) - v(z_n)
echo RESULT vdiff_d0_0 $&vdiff_b
echo RESULT done 1
.endc
"}
C {devices/title.sym} -560 500 0 0 {name=l0 author="Udsel"}
