v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hawkcmp_sh: switched-current sample-and-hold. clk high = sample: the input current flows OUT of in
(into an upstream sink). clk low = hold: out sources the held current (into the comparator's i1). The held
node g carries CH (4 pF MIM to vdd) and M1's gate.} -380 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=in}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=out}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=clk}
C {sh_clkgen.sym} 0 0 0 0 {name=xck}
C {lab_pin.sym} -80 -60 0 1 {name=l_xck_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -40 0 1 {name=l_xck_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -20 0 1 {name=l_xck_clk sig_type=std_logic lab=clk}
C {lab_pin.sym} -80 0 0 1 {name=l_xck_ad1 sig_type=std_logic lab=ad1}
C {lab_pin.sym} -80 20 0 1 {name=l_xck_ad2 sig_type=std_logic lab=ad2}
C {lab_pin.sym} -80 40 0 1 {name=l_xck_bn sig_type=std_logic lab=bn}
C {lab_pin.sym} -80 60 0 1 {name=l_xck_b2 sig_type=std_logic lab=b2}
C {lab_pin.sym} -80 80 0 1 {name=l_xck_b2n sig_type=std_logic lab=b2n}
C {lab_pin.sym} -80 100 0 1 {name=l_xck_s sig_type=std_logic lab=s}
C {sh_boot.sym} 400 0 0 0 {name=xbt}
C {lab_pin.sym} 320 -60 0 1 {name=l_xbt_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -40 0 1 {name=l_xbt_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -20 0 1 {name=l_xbt_g sig_type=std_logic lab=g}
C {lab_pin.sym} 320 0 0 1 {name=l_xbt_d sig_type=std_logic lab=d}
C {lab_pin.sym} 320 20 0 1 {name=l_xbt_s sig_type=std_logic lab=s}
C {lab_pin.sym} 320 40 0 1 {name=l_xbt_ad1 sig_type=std_logic lab=ad1}
C {lab_pin.sym} 320 60 0 1 {name=l_xbt_ad2 sig_type=std_logic lab=ad2}
C {lab_pin.sym} 320 80 0 1 {name=l_xbt_bn sig_type=std_logic lab=bn}
C {lab_pin.sym} 320 100 0 1 {name=l_xbt_b2n sig_type=std_logic lab=b2n}
C {sh_mem.sym} 800 0 0 0 {name=xmem}
C {lab_pin.sym} 720 -60 0 1 {name=l_xmem_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -40 0 1 {name=l_xmem_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -20 0 1 {name=l_xmem_g sig_type=std_logic lab=g}
C {lab_pin.sym} 720 0 0 1 {name=l_xmem_d sig_type=std_logic lab=d}
C {lab_pin.sym} 720 20 0 1 {name=l_xmem_x sig_type=std_logic lab=x}
C {lab_pin.sym} 720 40 0 1 {name=l_xmem_c2 sig_type=std_logic lab=c2}
C {lab_pin.sym} 720 60 0 1 {name=l_xmem_in sig_type=std_logic lab=in}
C {lab_pin.sym} 720 80 0 1 {name=l_xmem_out sig_type=std_logic lab=out}
C {lab_pin.sym} 720 100 0 1 {name=l_xmem_b2 sig_type=std_logic lab=b2}
C {lab_pin.sym} 720 120 0 1 {name=l_xmem_b2n sig_type=std_logic lab=b2n}
C {sh_reg.sym} 1200 0 0 0 {name=xreg}
C {lab_pin.sym} 1120 -60 0 1 {name=l_xreg_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -40 0 1 {name=l_xreg_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -20 0 1 {name=l_xreg_x sig_type=std_logic lab=x}
C {lab_pin.sym} 1120 0 0 1 {name=l_xreg_c2 sig_type=std_logic lab=c2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CH model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=p_CH_c0 sig_type=std_logic lab=g}
C {lab_pin.sym} 0 430 0 0 {name=p_CH_c1 sig_type=std_logic lab=vdd}
