v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bank bench: admittance of bank_unit and bank_unit_wide from the tank node at 2 and 6 GHz, switch on and off} -200 -300 0 0 0.3 0.3 {}
C {vsource.sym} -500 0 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -500 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {vcvs.sym} -350 -150 0 0 {name=Ebias value=0.55}
C {lab_pin.sym} -350 -180 0 0 {name=l3 sig_type=std_logic lab=vb}
C {lab_pin.sym} -350 -120 0 0 {name=l4 sig_type=std_logic lab=0}
C {lab_pin.sym} -390 -170 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -390 -130 0 0 {name=l6 sig_type=std_logic lab=0}
C {vsource.sym} -200 -200 0 0 {name=Von value="dc 0 ac 1"}
C {lab_pin.sym} -200 -230 0 0 {name=l7 sig_type=std_logic lab=ton}
C {lab_pin.sym} -200 -170 0 0 {name=l8 sig_type=std_logic lab=0}
C {bank_unit.sym} 0 -200 0 0 {name=xon}
C {lab_pin.sym} -100 -240 0 0 {name=l9 sig_type=std_logic lab=ton}
C {lab_pin.sym} -100 -200 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -240 0 0 {name=l11 sig_type=std_logic lab=vb}
C {lab_pin.sym} 100 -200 0 0 {name=l12 sig_type=std_logic lab=0}
C {vsource.sym} -200 150 0 0 {name=Voff value="dc 0 ac 1"}
C {lab_pin.sym} -200 120 0 0 {name=l13 sig_type=std_logic lab=toff}
C {lab_pin.sym} -200 180 0 0 {name=l14 sig_type=std_logic lab=0}
C {bank_unit.sym} 0 150 0 0 {name=xoff}
C {lab_pin.sym} -100 110 0 0 {name=l15 sig_type=std_logic lab=toff}
C {lab_pin.sym} -100 150 0 0 {name=l16 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 110 0 0 {name=l17 sig_type=std_logic lab=vb}
C {lab_pin.sym} 100 150 0 0 {name=l18 sig_type=std_logic lab=0}
C {vsource.sym} 300 -200 0 0 {name=Vwon value="dc 0 ac 1"}
C {lab_pin.sym} 300 -230 0 0 {name=l19 sig_type=std_logic lab=twon}
C {lab_pin.sym} 300 -170 0 0 {name=l20 sig_type=std_logic lab=0}
C {bank_unit_wide.sym} 500 -200 0 0 {name=xwon}
C {lab_pin.sym} 400 -240 0 0 {name=l21 sig_type=std_logic lab=twon}
C {lab_pin.sym} 400 -200 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -240 0 0 {name=l23 sig_type=std_logic lab=vb}
C {lab_pin.sym} 600 -200 0 0 {name=l24 sig_type=std_logic lab=0}
C {vsource.sym} 300 150 0 0 {name=Vwoff value="dc 0 ac 1"}
C {lab_pin.sym} 300 120 0 0 {name=l25 sig_type=std_logic lab=twoff}
C {lab_pin.sym} 300 180 0 0 {name=l26 sig_type=std_logic lab=0}
C {bank_unit_wide.sym} 500 150 0 0 {name=xwoff}
C {lab_pin.sym} 400 110 0 0 {name=l27 sig_type=std_logic lab=twoff}
C {lab_pin.sym} 400 150 0 0 {name=l28 sig_type=std_logic lab=0}
C {lab_pin.sym} 600 110 0 0 {name=l29 sig_type=std_logic lab=vb}
C {lab_pin.sym} 600 150 0 0 {name=l30 sig_type=std_logic lab=0}
C {code_shown.sym} -500 300 0 0 {name=control only_toplevel=true value=".control
set num_threads=1
op
let x_off_v = v(xoff.x)
let x_wide_off_v = v(xwoff.x)
print x_off_v x_wide_off_v
ac lin 1 2e9 2e9
let omega = 2 * pi * frequency
echo bank_unit
let yon = -i(von)
let yoff = -i(voff)
let c_on_ff = real(1e15 * imag(yon) / omega)
let c_off_ff = real(1e15 * imag(yoff) / omega)
let c_ratio = c_on_ff / c_off_ff
let q_on = real(imag(yon) / real(yon))
print c_on_ff c_off_ff c_ratio q_on
echo bank_unit_wide
let yon = -i(vwon)
let yoff = -i(vwoff)
let c_on_ff = real(1e15 * imag(yon) / omega)
let c_off_ff = real(1e15 * imag(yoff) / omega)
let c_ratio = c_on_ff / c_off_ff
let q_on = real(imag(yon) / real(yon))
print c_on_ff c_off_ff c_ratio q_on
ac lin 1 6e9 6e9
echo bank_unit
let yon6 = -i(von)
let q_on_6ghz = real(imag(yon6) / real(yon6))
print q_on_6ghz
echo bank_unit_wide
let yon6 = -i(vwon)
let q_on_6ghz = real(imag(yon6) / real(yon6))
print q_on_6ghz
.endc"}
