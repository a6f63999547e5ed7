v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hawkcmp_comparator v2: out high when I1 > I2. Input currents flow into i1 and i2, 0..20 uA, each pin\nat least 0.25 V below vdd at 20 uA (drive from a pfet_01v8 mirror on the same vdd, e.g. pmirror_drv).\nxb: constant-gm bias; nb biases the tail of the differential stage and the sinks MK of both Wilsons.} -380 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=i1}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=i2}
C {opin.sym} -400 -280 0 0 {name=p5 lab=out}
C {wilson_in.sym} 0 400 0 0 {name=xw1}
C {lab_pin.sym} -80 340 0 1 {name=l_xw1_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 360 0 1 {name=l_xw1_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 380 0 1 {name=l_xw1_in sig_type=std_logic lab=i1}
C {lab_pin.sym} -80 400 0 1 {name=l_xw1_nb sig_type=std_logic lab=nb}
C {lab_pin.sym} 80 340 0 0 {name=l_xw1_y sig_type=std_logic lab=y1}
C {wilson_in.sym} 400 400 0 0 {name=xw2}
C {lab_pin.sym} 320 340 0 1 {name=l_xw2_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 360 0 1 {name=l_xw2_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 380 0 1 {name=l_xw2_in sig_type=std_logic lab=i2}
C {lab_pin.sym} 320 400 0 1 {name=l_xw2_nb sig_type=std_logic lab=nb}
C {lab_pin.sym} 480 340 0 0 {name=l_xw2_y sig_type=std_logic lab=y2}
C {diff_stage.sym} 800 400 0 0 {name=xd}
C {lab_pin.sym} 720 300 0 1 {name=l_xd_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 320 0 1 {name=l_xd_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 340 0 1 {name=l_xd_inp sig_type=std_logic lab=y1}
C {lab_pin.sym} 720 360 0 1 {name=l_xd_inn sig_type=std_logic lab=y2}
C {lab_pin.sym} 720 380 0 1 {name=l_xd_tg sig_type=std_logic lab=nb}
C {lab_pin.sym} 880 300 0 0 {name=l_xd_out sig_type=std_logic lab=d1}
C {lab_pin.sym} 880 320 0 0 {name=l_xd_outd sig_type=std_logic lab=d2}
C {gain_stage.sym} 0 700 0 0 {name=xg}
C {lab_pin.sym} -80 620 0 1 {name=l_xg_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 640 0 1 {name=l_xg_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 660 0 1 {name=l_xg_in sig_type=std_logic lab=d1}
C {lab_pin.sym} -80 680 0 1 {name=l_xg_ref sig_type=std_logic lab=d2}
C {lab_pin.sym} 80 620 0 0 {name=l_xg_out sig_type=std_logic lab=out}
C {bias.sym} 400 700 0 0 {name=xb}
C {lab_pin.sym} 320 680 0 1 {name=l_xb_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 700 0 1 {name=l_xb_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 680 0 0 {name=l_xb_nb sig_type=std_logic lab=nb}
