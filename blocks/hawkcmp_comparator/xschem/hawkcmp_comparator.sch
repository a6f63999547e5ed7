v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hawkcmp_comparator: out high when I1 > I2. Input currents flow into i1 and i2. Full scale 0..20 uA.} -380 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=i1}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=i2}
C {opin.sym} -400 -280 0 0 {name=p5 lab=out}
C {wilson_in.sym} 0 -200 0 0 {name=xw1}
C {lab_pin.sym} -80 -230 0 1 {name=l_xw1_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -210 0 1 {name=l_xw1_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -190 0 1 {name=l_xw1_in sig_type=std_logic lab=i1}
C {lab_pin.sym} 80 -170 0 0 {name=l_xw1_y sig_type=std_logic lab=y1}
C {wilson_in.sym} 0 0 0 0 {name=xw2}
C {lab_pin.sym} -80 -30 0 1 {name=l_xw2_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -10 0 1 {name=l_xw2_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 10 0 1 {name=l_xw2_in sig_type=std_logic lab=i2}
C {lab_pin.sym} 80 30 0 0 {name=l_xw2_y sig_type=std_logic lab=y2}
C {bias.sym} 0 200 0 0 {name=xb}
C {lab_pin.sym} -80 170 0 1 {name=l_xb_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 190 0 1 {name=l_xb_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 210 0 0 {name=l_xb_nb sig_type=std_logic lab=nb}
C {lab_pin.sym} 80 230 0 0 {name=l_xb_pb sig_type=std_logic lab=pb}
C {diff_stage.sym} 400 -100 0 0 {name=xd}
C {lab_pin.sym} 320 -160 0 1 {name=l_xd_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -140 0 1 {name=l_xd_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -120 0 1 {name=l_xd_inp sig_type=std_logic lab=y1}
C {lab_pin.sym} 320 -100 0 1 {name=l_xd_inn sig_type=std_logic lab=y2}
C {lab_pin.sym} 320 -80 0 1 {name=l_xd_nb sig_type=std_logic lab=nb}
C {lab_pin.sym} 480 -60 0 0 {name=l_xd_out sig_type=std_logic lab=d1}
C {lab_pin.sym} 480 -40 0 0 {name=l_xd_outd sig_type=std_logic lab=d2}
C {gain_stage.sym} 800 -100 0 0 {name=xg}
C {lab_pin.sym} 720 -150 0 1 {name=l_xg_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -130 0 1 {name=l_xg_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -110 0 1 {name=l_xg_in sig_type=std_logic lab=d1}
C {lab_pin.sym} 720 -90 0 1 {name=l_xg_ref sig_type=std_logic lab=d2}
C {lab_pin.sym} 720 -70 0 1 {name=l_xg_pb sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 -50 0 0 {name=l_xg_out sig_type=std_logic lab=out}
