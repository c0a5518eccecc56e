v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tran bench: lo_core on the models of both transformers, with the next stage's input on the buffer's outputs, 40 ns from a 100 uV differential kick on the gates, at the lowest code (every unit on) and the highest (every unit off)} -600 -500 0 0 0.3 0.3 {}
C {vsource.sym} -600 0 0 0 {name=Vcore value=\{vcore\}}
C {lab_pin.sym} -600 -30 0 0 {name=l1 sig_type=std_logic lab=vcore}
C {lab_pin.sym} -600 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -500 0 0 0 {name=Vbuf value=\{vdd\}}
C {lab_pin.sym} -500 -30 0 0 {name=l3 sig_type=std_logic lab=vbuf}
C {lab_pin.sym} -500 30 0 0 {name=l4 sig_type=std_logic lab=0}
C {isource.sym} -400 0 0 0 {name=Ibias value=50u}
C {lab_pin.sym} -400 -30 0 0 {name=l5 sig_type=std_logic lab=vbuf}
C {lab_pin.sym} -400 30 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {vsource.sym} -300 -200 0 0 {name=Vband0 value=\{vdd\}}
C {lab_pin.sym} -300 -230 0 0 {name=lb0 sig_type=std_logic lab=band0}
C {lab_pin.sym} -300 -170 0 0 {name=lg0 sig_type=std_logic lab=0}
C {vsource.sym} -300 -120 0 0 {name=Vband1 value=\{vdd\}}
C {lab_pin.sym} -300 -150 0 0 {name=lb1 sig_type=std_logic lab=band1}
C {lab_pin.sym} -300 -90 0 0 {name=lg1 sig_type=std_logic lab=0}
C {vsource.sym} -300 -40 0 0 {name=Vband2 value=\{vdd\}}
C {lab_pin.sym} -300 -70 0 0 {name=lb2 sig_type=std_logic lab=band2}
C {lab_pin.sym} -300 -10 0 0 {name=lg2 sig_type=std_logic lab=0}
C {vsource.sym} -300 40 0 0 {name=Vband3 value=\{vdd\}}
C {lab_pin.sym} -300 10 0 0 {name=lb3 sig_type=std_logic lab=band3}
C {lab_pin.sym} -300 70 0 0 {name=lg3 sig_type=std_logic lab=0}
C {vsource.sym} -300 120 0 0 {name=Vband4 value=\{vdd\}}
C {lab_pin.sym} -300 90 0 0 {name=lb4 sig_type=std_logic lab=band4}
C {lab_pin.sym} -300 150 0 0 {name=lg4 sig_type=std_logic lab=0}
C {vsource.sym} 100 -300 1 0 {name=Vkick1 value="pwl(0 0 10p 50u 110p 50u 120p 0)"}
C {lab_pin.sym} 70 -300 0 0 {name=l7 sig_type=std_logic lab=s1t}
C {lab_pin.sym} 130 -300 0 1 {name=l8 sig_type=std_logic lab=s1}
C {vsource.sym} 100 -200 1 0 {name=Vkick2 value="pwl(0 0 10p -50u 110p -50u 120p 0)"}
C {lab_pin.sym} 70 -200 0 0 {name=l9 sig_type=std_logic lab=s2t}
C {lab_pin.sym} 130 -200 0 1 {name=l10 sig_type=std_logic lab=s2}
C {lo_transformer.sym} -100 100 0 0 {name=xt model=transformer_lo_model}
C {lab_pin.sym} -200 40 0 0 {name=l11 sig_type=std_logic lab=p1}
C {lab_pin.sym} -200 80 0 0 {name=l12 sig_type=std_logic lab=p2}
C {lab_pin.sym} -200 120 0 0 {name=l13 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 0 40 0 1 {name=l14 sig_type=std_logic lab=s1t}
C {lab_pin.sym} 0 80 0 1 {name=l15 sig_type=std_logic lab=s2t}
C {lab_pin.sym} 0 120 0 1 {name=l16 sig_type=std_logic lab=sct}
C {lab_pin.sym} -100 200 0 0 {name=l17 sig_type=std_logic lab=0}
C {lo_core.sym} 400 100 0 0 {name=xdut}
C {lab_pin.sym} 280 -80 0 0 {name=l20 sig_type=std_logic lab=p1}
C {lab_pin.sym} 280 -40 0 0 {name=l21 sig_type=std_logic lab=p2}
C {lab_pin.sym} 280 0 0 0 {name=l22 sig_type=std_logic lab=s1}
C {lab_pin.sym} 280 40 0 0 {name=l23 sig_type=std_logic lab=s2}
C {lab_pin.sym} 280 80 0 0 {name=l24 sig_type=std_logic lab=sct}
C {lab_pin.sym} 280 120 0 0 {name=l25 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 280 160 0 0 {name=l26 sig_type=std_logic lab=vbuf}
C {lab_pin.sym} 280 200 0 0 {name=l27 sig_type=std_logic lab=0}
C {lab_pin.sym} 280 240 0 0 {name=l28 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 520 -80 0 1 {name=l29 sig_type=std_logic lab=band0}
C {lab_pin.sym} 520 -40 0 1 {name=l30 sig_type=std_logic lab=band1}
C {lab_pin.sym} 520 0 0 1 {name=l31 sig_type=std_logic lab=band2}
C {lab_pin.sym} 520 40 0 1 {name=l32 sig_type=std_logic lab=band3}
C {lab_pin.sym} 520 80 0 1 {name=l33 sig_type=std_logic lab=band4}
C {lo_transformer.sym} -100 500 0 0 {name=xtb model=transformer_buf_model}
C {lab_pin.sym} -200 440 0 0 {name=lb11 sig_type=std_logic lab=bd1}
C {lab_pin.sym} -200 480 0 0 {name=lb12 sig_type=std_logic lab=bd2}
C {lab_pin.sym} -200 520 0 0 {name=lb13 sig_type=std_logic lab=vbuf}
C {lab_pin.sym} 0 440 0 1 {name=lb14 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 480 0 1 {name=lb15 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 520 0 1 {name=lb16 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 600 0 0 {name=lb17 sig_type=std_logic lab=0}
T {the next stage's input: 100 fF on each output and 2 kOhm across} 100 400 0 0 0.2 0.2 {}
C {capa.sym} 150 500 0 0 {name=Cload1 value=100f}
C {lab_pin.sym} 150 470 0 0 {name=lb18 sig_type=std_logic lab=outp}
C {lab_pin.sym} 150 530 0 0 {name=lb19 sig_type=std_logic lab=0}
C {capa.sym} 250 500 0 0 {name=Cload2 value=100f}
C {lab_pin.sym} 250 470 0 0 {name=lb20 sig_type=std_logic lab=outn}
C {lab_pin.sym} 250 530 0 0 {name=lb21 sig_type=std_logic lab=0}
C {res.sym} 350 500 0 0 {name=Rload value=2k}
C {lab_pin.sym} 350 470 0 0 {name=lb22 sig_type=std_logic lab=outp}
C {lab_pin.sym} 350 530 0 0 {name=lb23 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 120 0 1 {name=lb24 sig_type=std_logic lab=bd1}
C {lab_pin.sym} 520 160 0 1 {name=lb25 sig_type=std_logic lab=bd2}
C {lab_pin.sym} 520 200 0 1 {name=lb26 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 240 0 1 {name=lb27 sig_type=std_logic lab=outn}
C {code_shown.sym} -600 400 0 0 {name=control only_toplevel=true value=".control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code low high
  tran 5p 40n
  linearize
  let vd = v(p1) - v(p2)
  let vg = v(s1) - v(s2)
  let vin = v(xdut.bg1) - v(xdut.bg2)
  let vout = v(outp) - v(outn)
  let power = -v(vcore) * i(vcore) - v(vbuf) * i(vbuf)
  let stress_gd1 = v(s2) - v(p1)
  let stress_gs1 = v(s2) - v(xdut.tail)
  let stress_ds1 = v(p1) - v(xdut.tail)
  let stress_gd2 = v(s1) - v(p2)
  let stress_gs2 = v(s1) - v(xdut.tail)
  let stress_ds2 = v(p2) - v(xdut.tail)
  let stress_b1_gs = v(xdut.bg1) - v(xdut.btail)
  let stress_b1_gd = v(xdut.bg1) - v(bd1)
  let stress_b1_ds = v(bd1) - v(xdut.btail)
  let stress_b2_gs = v(xdut.bg2) - v(xdut.btail)
  let stress_b2_gd = v(xdut.bg2) - v(bd2)
  let stress_b2_ds = v(bd2) - v(xdut.btail)
  let stress_cs1_ds0 = v(xdut.xcs1.x0)
  let stress_cs1_gd0 = v(band0) - v(xdut.xcs1.x0)
  let stress_cs1_ds1 = v(xdut.xcs1.x1)
  let stress_cs1_gd1 = v(band1) - v(xdut.xcs1.x1)
  let stress_cs1_ds2 = v(xdut.xcs1.x2)
  let stress_cs1_gd2 = v(band2) - v(xdut.xcs1.x2)
  let stress_cs1_ds3 = v(xdut.xcs1.x3)
  let stress_cs1_gd3 = v(band3) - v(xdut.xcs1.x3)
  let stress_cs1_ds4 = v(xdut.xcs1.x4)
  let stress_cs1_gd4 = v(band4) - v(xdut.xcs1.x4)
  let stress_cs2_ds0 = v(xdut.xcs2.x0)
  let stress_cs2_gd0 = v(band0) - v(xdut.xcs2.x0)
  let stress_cs2_ds1 = v(xdut.xcs2.x1)
  let stress_cs2_gd1 = v(band1) - v(xdut.xcs2.x1)
  let stress_cs2_ds2 = v(xdut.xcs2.x2)
  let stress_cs2_gd2 = v(band2) - v(xdut.xcs2.x2)
  let stress_cs2_ds3 = v(xdut.xcs2.x3)
  let stress_cs2_gd3 = v(band3) - v(xdut.xcs2.x3)
  let stress_cs2_ds4 = v(xdut.xcs2.x4)
  let stress_cs2_gd4 = v(band4) - v(xdut.xcs2.x4)
  let stress_cp1_ds0 = v(xdut.xcp1.x0)
  let stress_cp1_gd0 = v(band0) - v(xdut.xcp1.x0)
  let stress_cp1_ds1 = v(xdut.xcp1.x1)
  let stress_cp1_gd1 = v(band1) - v(xdut.xcp1.x1)
  let stress_cp1_ds2 = v(xdut.xcp1.x2)
  let stress_cp1_gd2 = v(band2) - v(xdut.xcp1.x2)
  let stress_cp1_ds3 = v(xdut.xcp1.x3)
  let stress_cp1_gd3 = v(band3) - v(xdut.xcp1.x3)
  let stress_cp1_ds4 = v(xdut.xcp1.x4)
  let stress_cp1_gd4 = v(band4) - v(xdut.xcp1.x4)
  let stress_cp2_ds0 = v(xdut.xcp2.x0)
  let stress_cp2_gd0 = v(band0) - v(xdut.xcp2.x0)
  let stress_cp2_ds1 = v(xdut.xcp2.x1)
  let stress_cp2_gd1 = v(band1) - v(xdut.xcp2.x1)
  let stress_cp2_ds2 = v(xdut.xcp2.x2)
  let stress_cp2_gd2 = v(band2) - v(xdut.xcp2.x2)
  let stress_cp2_ds3 = v(xdut.xcp2.x3)
  let stress_cp2_gd3 = v(band3) - v(xdut.xcp2.x3)
  let stress_cp2_ds4 = v(xdut.xcp2.x4)
  let stress_cp2_gd4 = v(band4) - v(xdut.xcp2.x4)
  wrdata tran_\{$code\}.txt vd vg vin vout power stress_gd1 stress_gs1 stress_ds1 stress_gd2 stress_gs2 stress_ds2 stress_b1_gs stress_b1_gd stress_b1_ds stress_b2_gs stress_b2_gd stress_b2_ds stress_cs1_ds0 stress_cs1_gd0 stress_cs1_ds1 stress_cs1_gd1 stress_cs1_ds2 stress_cs1_gd2 stress_cs1_ds3 stress_cs1_gd3 stress_cs1_ds4 stress_cs1_gd4 stress_cs2_ds0 stress_cs2_gd0 stress_cs2_ds1 stress_cs2_gd1 stress_cs2_ds2 stress_cs2_gd2 stress_cs2_ds3 stress_cs2_gd3 stress_cs2_ds4 stress_cs2_gd4 stress_cp1_ds0 stress_cp1_gd0 stress_cp1_ds1 stress_cp1_gd1 stress_cp1_ds2 stress_cp1_gd2 stress_cp1_ds3 stress_cp1_gd3 stress_cp1_ds4 stress_cp1_gd4 stress_cp2_ds0 stress_cp2_gd0 stress_cp2_ds1 stress_cp2_gd1 stress_cp2_ds2 stress_cp2_gd2 stress_cp2_ds3 stress_cp2_gd3 stress_cp2_ds4 stress_cp2_gd4
  * a tran after another starts from its last state, even with op, unless the circuit is reset
  reset
  alter vband0 dc = 0
  alter vband1 dc = 0
  alter vband2 dc = 0
  alter vband3 dc = 0
  alter vband4 dc = 0
end
.endc"}
