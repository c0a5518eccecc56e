v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {third-harmonic oscillator core and its buffer: cross-coupled pair on the transformer's terminals, tail resistor, replica bias for the gate centre tap, two binary banks a side, and the buffer pair on the buffer transformer} -600 -760 0 0 0.3 0.3 {}
T {every size comes from mostrix/lo/sizes.spice, written by the sizing study} -600 -720 0 0 0.3 0.3 {}
C {devices/iopin.sym} -900 -600 0 0 {name=p1 lab=p1}
C {devices/iopin.sym} -900 -560 0 0 {name=p2 lab=p2}
C {devices/iopin.sym} -900 -520 0 0 {name=p3 lab=s1}
C {devices/iopin.sym} -900 -480 0 0 {name=p4 lab=s2}
C {devices/iopin.sym} -900 -440 0 0 {name=p5 lab=sct}
C {devices/iopin.sym} -900 -400 0 0 {name=p6 lab=vcore}
C {devices/iopin.sym} -900 -360 0 0 {name=p7 lab=vbuf}
C {devices/iopin.sym} -900 -320 0 0 {name=p8 lab=vss}
C {devices/iopin.sym} -900 -280 0 0 {name=p9 lab=ibias}
C {devices/ipin.sym} -900 -240 0 0 {name=p10 lab=band0}
C {devices/ipin.sym} -900 -200 0 0 {name=p11 lab=band1}
C {devices/ipin.sym} -900 -160 0 0 {name=p12 lab=band2}
C {devices/ipin.sym} -900 -120 0 0 {name=p13 lab=band3}
C {devices/ipin.sym} -900 -80 0 0 {name=p14 lab=band4}
C {devices/iopin.sym} -900 -40 0 0 {name=p15 lab=bd1}
C {devices/iopin.sym} -900 0 0 0 {name=p16 lab=bd2}
C {devices/iopin.sym} -900 40 0 0 {name=p17 lab=outp}
C {devices/iopin.sym} -900 80 0 0 {name=p18 lab=outn}
C {code.sym} -900 160 0 0 {name=sizes only_toplevel=false value=".include mostrix/lo/sizes.spice"}
T {pair: device 1 drains on p1 and takes its gate from s2} -500 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -560 0 0 {name=M1
L=pair_l
W=pair_w
nf=pair_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -480 -590 0 0 {name=lM1d sig_type=std_logic lab=p1}
C {lab_pin.sym} -520 -560 0 0 {name=lM1g sig_type=std_logic lab=s2}
C {lab_pin.sym} -480 -530 0 0 {name=lM1s sig_type=std_logic lab=tail}
C {lab_pin.sym} -480 -560 0 0 {name=lM1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -560 0 0 {name=M2
L=pair_l
W=pair_w
nf=pair_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -280 -590 0 0 {name=lM2d sig_type=std_logic lab=p2}
C {lab_pin.sym} -320 -560 0 0 {name=lM2g sig_type=std_logic lab=s1}
C {lab_pin.sym} -280 -530 0 0 {name=lM2s sig_type=std_logic lab=tail}
C {lab_pin.sym} -280 -560 0 0 {name=lM2b sig_type=std_logic lab=vss}
T {tail: four equal res_high_po segments in parallel} -500 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} -460 -420 0 0 {name=RT1
L=tail_l
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} -460 -450 0 0 {name=lRT1p sig_type=std_logic lab=tail}
C {lab_pin.sym} -460 -390 0 0 {name=lRT1n sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 -420 0 0 {name=lRT1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -400 -420 0 0 {name=RT2
L=tail_l
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} -400 -450 0 0 {name=lRT2p sig_type=std_logic lab=tail}
C {lab_pin.sym} -400 -390 0 0 {name=lRT2n sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 -420 0 0 {name=lRT2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -340 -420 0 0 {name=RT3
L=tail_l
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} -340 -450 0 0 {name=lRT3p sig_type=std_logic lab=tail}
C {lab_pin.sym} -340 -390 0 0 {name=lRT3n sig_type=std_logic lab=vss}
C {lab_pin.sym} -360 -420 0 0 {name=lRT3b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -280 -420 0 0 {name=RT4
L=tail_l
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} -280 -450 0 0 {name=lRT4p sig_type=std_logic lab=tail}
C {lab_pin.sym} -280 -390 0 0 {name=lRT4n sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 -420 0 0 {name=lRT4b sig_type=std_logic lab=vss}
T {replica bias: a share of ibias, mirrored twice, through a scaled copy of a pair device, whose second part drains on vcore like the pair, and six tail segments in series; filtered onto the gate centre tap} -500 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -240 0 0 {name=MR1
L=rep_l
W=rep_in_w
nf=rep_in_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -480 -270 0 0 {name=lMR1d sig_type=std_logic lab=vrep}
C {lab_pin.sym} -520 -240 0 0 {name=lMR1g sig_type=std_logic lab=vrep}
C {lab_pin.sym} -480 -210 0 0 {name=lMR1s sig_type=std_logic lab=rs}
C {lab_pin.sym} -480 -240 0 0 {name=lMR1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -240 0 0 {name=MR2
L=rep_l
W=rep_out_w
nf=rep_out_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -280 -270 0 0 {name=lMR2d sig_type=std_logic lab=vcore}
C {lab_pin.sym} -320 -240 0 0 {name=lMR2g sig_type=std_logic lab=vrep}
C {lab_pin.sym} -280 -210 0 0 {name=lMR2s sig_type=std_logic lab=rs}
C {lab_pin.sym} -280 -240 0 0 {name=lMR2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -560 20 0 0 {name=RR1
L=rep_r_l
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} -560 -10 0 0 {name=lRR1p sig_type=std_logic lab=rs}
C {lab_pin.sym} -560 50 0 0 {name=lRR1n sig_type=std_logic lab=rr1}
C {lab_pin.sym} -580 20 0 0 {name=lRR1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -500 20 0 0 {name=RR2
L=rep_r_l
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} -500 -10 0 0 {name=lRR2p sig_type=std_logic lab=rr1}
C {lab_pin.sym} -500 50 0 0 {name=lRR2n sig_type=std_logic lab=rr2}
C {lab_pin.sym} -520 20 0 0 {name=lRR2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -440 20 0 0 {name=RR3
L=rep_r_l
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} -440 -10 0 0 {name=lRR3p sig_type=std_logic lab=rr2}
C {lab_pin.sym} -440 50 0 0 {name=lRR3n sig_type=std_logic lab=rr3}
C {lab_pin.sym} -460 20 0 0 {name=lRR3b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -380 20 0 0 {name=RR4
L=rep_r_l
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} -380 -10 0 0 {name=lRR4p sig_type=std_logic lab=rr3}
C {lab_pin.sym} -380 50 0 0 {name=lRR4n sig_type=std_logic lab=rr4}
C {lab_pin.sym} -400 20 0 0 {name=lRR4b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -320 20 0 0 {name=RR5
L=rep_r_l
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} -320 -10 0 0 {name=lRR5p sig_type=std_logic lab=rr4}
C {lab_pin.sym} -320 50 0 0 {name=lRR5n sig_type=std_logic lab=rr5}
C {lab_pin.sym} -340 20 0 0 {name=lRR5b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -260 20 0 0 {name=RR6
L=rep_r_l
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} -260 -10 0 0 {name=lRR6p sig_type=std_logic lab=rr5}
C {lab_pin.sym} -260 50 0 0 {name=lRR6n sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 20 0 0 {name=lRR6b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -200 -100 0 0 {name=RF
L=8.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -200 -130 0 0 {name=lRFp sig_type=std_logic lab=vrep}
C {lab_pin.sym} -200 -70 0 0 {name=lRFn sig_type=std_logic lab=sct}
C {lab_pin.sym} -220 -100 0 0 {name=lRFb sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -50 -100 0 0 {name=CVB
model=cap_mim_m3_1
W=vb_cap_side
L=vb_cap_side
MF=vb_cap_m
spiceprefix=X}
C {lab_pin.sym} -50 -130 0 0 {name=lCVBt sig_type=std_logic lab=sct}
C {lab_pin.sym} -50 -70 0 0 {name=lCVBb sig_type=std_logic lab=vss}
T {banks: bit k of every bank follows bandk, and the off drains rest at vcore} 100 -640 0 0 0.25 0.25 {}
C {lo_bank.sym} 200 -450 0 0 {name=xcs1 side0=\{cs0_side\} side1=\{cs1_side\} side2=\{cs2_side\} side3=\{cs3_side\} side4=\{cs4_side\} w0=\{cs0_w\} w1=\{cs1_w\} w2=\{cs2_w\} w3=\{cs3_w\} w4=\{cs4_w\} nf0=\{cs0_nf\} nf1=\{cs1_nf\} nf2=\{cs2_nf\} nf3=\{cs3_nf\} nf4=\{cs4_nf\}}
C {lab_pin.sym} 100 -570 0 0 {name=lxcs1t sig_type=std_logic lab=s1}
C {lab_pin.sym} 100 -510 0 0 {name=lxcs1b0 sig_type=std_logic lab=band0}
C {lab_pin.sym} 100 -470 0 0 {name=lxcs1b1 sig_type=std_logic lab=band1}
C {lab_pin.sym} 100 -430 0 0 {name=lxcs1b2 sig_type=std_logic lab=band2}
C {lab_pin.sym} 100 -390 0 0 {name=lxcs1b3 sig_type=std_logic lab=band3}
C {lab_pin.sym} 100 -350 0 0 {name=lxcs1b4 sig_type=std_logic lab=band4}
C {lab_pin.sym} 300 -570 0 1 {name=lxcs1v sig_type=std_logic lab=vcore}
C {lab_pin.sym} 300 -350 0 1 {name=lxcs1s sig_type=std_logic lab=vss}
C {lo_bank.sym} 500 -450 0 0 {name=xcs2 side0=\{cs0_side\} side1=\{cs1_side\} side2=\{cs2_side\} side3=\{cs3_side\} side4=\{cs4_side\} w0=\{cs0_w\} w1=\{cs1_w\} w2=\{cs2_w\} w3=\{cs3_w\} w4=\{cs4_w\} nf0=\{cs0_nf\} nf1=\{cs1_nf\} nf2=\{cs2_nf\} nf3=\{cs3_nf\} nf4=\{cs4_nf\}}
C {lab_pin.sym} 400 -570 0 0 {name=lxcs2t sig_type=std_logic lab=s2}
C {lab_pin.sym} 400 -510 0 0 {name=lxcs2b0 sig_type=std_logic lab=band0}
C {lab_pin.sym} 400 -470 0 0 {name=lxcs2b1 sig_type=std_logic lab=band1}
C {lab_pin.sym} 400 -430 0 0 {name=lxcs2b2 sig_type=std_logic lab=band2}
C {lab_pin.sym} 400 -390 0 0 {name=lxcs2b3 sig_type=std_logic lab=band3}
C {lab_pin.sym} 400 -350 0 0 {name=lxcs2b4 sig_type=std_logic lab=band4}
C {lab_pin.sym} 600 -570 0 1 {name=lxcs2v sig_type=std_logic lab=vcore}
C {lab_pin.sym} 600 -350 0 1 {name=lxcs2s sig_type=std_logic lab=vss}
C {lo_bank.sym} 800 -450 0 0 {name=xcp1 side0=\{cp0_side\} side1=\{cp1_side\} side2=\{cp2_side\} side3=\{cp3_side\} side4=\{cp4_side\} w0=\{cp0_w\} w1=\{cp1_w\} w2=\{cp2_w\} w3=\{cp3_w\} w4=\{cp4_w\} nf0=\{cp0_nf\} nf1=\{cp1_nf\} nf2=\{cp2_nf\} nf3=\{cp3_nf\} nf4=\{cp4_nf\}}
C {lab_pin.sym} 700 -570 0 0 {name=lxcp1t sig_type=std_logic lab=p1}
C {lab_pin.sym} 700 -510 0 0 {name=lxcp1b0 sig_type=std_logic lab=band0}
C {lab_pin.sym} 700 -470 0 0 {name=lxcp1b1 sig_type=std_logic lab=band1}
C {lab_pin.sym} 700 -430 0 0 {name=lxcp1b2 sig_type=std_logic lab=band2}
C {lab_pin.sym} 700 -390 0 0 {name=lxcp1b3 sig_type=std_logic lab=band3}
C {lab_pin.sym} 700 -350 0 0 {name=lxcp1b4 sig_type=std_logic lab=band4}
C {lab_pin.sym} 900 -570 0 1 {name=lxcp1v sig_type=std_logic lab=vcore}
C {lab_pin.sym} 900 -350 0 1 {name=lxcp1s sig_type=std_logic lab=vss}
C {lo_bank.sym} 1100 -450 0 0 {name=xcp2 side0=\{cp0_side\} side1=\{cp1_side\} side2=\{cp2_side\} side3=\{cp3_side\} side4=\{cp4_side\} w0=\{cp0_w\} w1=\{cp1_w\} w2=\{cp2_w\} w3=\{cp3_w\} w4=\{cp4_w\} nf0=\{cp0_nf\} nf1=\{cp1_nf\} nf2=\{cp2_nf\} nf3=\{cp3_nf\} nf4=\{cp4_nf\}}
C {lab_pin.sym} 1000 -570 0 0 {name=lxcp2t sig_type=std_logic lab=p2}
C {lab_pin.sym} 1000 -510 0 0 {name=lxcp2b0 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1000 -470 0 0 {name=lxcp2b1 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1000 -430 0 0 {name=lxcp2b2 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1000 -390 0 0 {name=lxcp2b3 sig_type=std_logic lab=band3}
C {lab_pin.sym} 1000 -350 0 0 {name=lxcp2b4 sig_type=std_logic lab=band4}
C {lab_pin.sym} 1200 -570 0 1 {name=lxcp2v sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1200 -350 0 1 {name=lxcp2s sig_type=std_logic lab=vss}
T {padding on both windings} 100 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -60 0 0 {name=CPAD1
model=cap_mim_m3_1
W=pad_p_side
L=pad_p_side
MF=1
spiceprefix=X}
C {lab_pin.sym} 200 -90 0 0 {name=lCPAD1t sig_type=std_logic lab=p1}
C {lab_pin.sym} 200 -30 0 0 {name=lCPAD1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -60 0 0 {name=CPAD2
model=cap_mim_m3_1
W=pad_p_side
L=pad_p_side
MF=1
spiceprefix=X}
C {lab_pin.sym} 350 -90 0 0 {name=lCPAD2t sig_type=std_logic lab=p2}
C {lab_pin.sym} 350 -30 0 0 {name=lCPAD2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 660 0 0 {name=CPADS1
model=cap_mim_m3_1
W=pad_s_side
L=pad_s_side
MF=1
spiceprefix=X}
C {lab_pin.sym} 200 690 0 0 {name=lCPADS1t sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 630 0 0 {name=lCPADS1b sig_type=std_logic lab=s1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 660 0 0 {name=CPADS2
model=cap_mim_m3_1
W=pad_s_side
L=pad_s_side
MF=1
spiceprefix=X}
C {lab_pin.sym} 350 690 0 0 {name=lCPADS2t sig_type=std_logic lab=vss}
C {lab_pin.sym} 350 630 0 0 {name=lCPADS2b sig_type=std_logic lab=s2}
T {buffer and bias: ibias splits between two nfet mirrors, one for the buffer's tail and one that feeds the replica through a pfet mirror; the buffer pair is AC-coupled to the drains and biased from a vbuf divider, with tuning MIMs on both windings of the buffer transformer} 100 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 900 0 0 {name=MA1
L=ma_l
W=ma_in_w
nf=ma_in_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -80 870 0 0 {name=lMA1d sig_type=std_logic lab=ibias}
C {lab_pin.sym} -120 900 0 0 {name=lMA1g sig_type=std_logic lab=ibias}
C {lab_pin.sym} -80 930 0 0 {name=lMA1s sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 900 0 0 {name=lMA1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 900 0 0 {name=MA2
L=ma_l
W=ma_out_w
nf=ma_out_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -280 870 0 0 {name=lMA2d sig_type=std_logic lab=bsrc}
C {lab_pin.sym} -320 900 0 0 {name=lMA2g sig_type=std_logic lab=ibias}
C {lab_pin.sym} -280 930 0 0 {name=lMA2s sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 900 0 0 {name=lMA2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 900 0 0 {name=MS1
L=ms_l
W=ms_in_w
nf=ms_in_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 120 930 0 0 {name=lMS1d sig_type=std_logic lab=bsrc}
C {lab_pin.sym} 80 900 0 0 {name=lMS1g sig_type=std_logic lab=bsrc}
C {lab_pin.sym} 120 870 0 0 {name=lMS1s sig_type=std_logic lab=vbuf}
C {lab_pin.sym} 120 900 0 0 {name=lMS1b sig_type=std_logic lab=vbuf}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MS2
L=ms_l
W=ms_out_w
nf=ms_out_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 930 0 0 {name=lMS2d sig_type=std_logic lab=vrep}
C {lab_pin.sym} 280 900 0 0 {name=lMS2g sig_type=std_logic lab=bsrc}
C {lab_pin.sym} 320 870 0 0 {name=lMS2s sig_type=std_logic lab=vbuf}
C {lab_pin.sym} 320 900 0 0 {name=lMS2b sig_type=std_logic lab=vbuf}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=MT1
L=mt_l
W=mt_in_w
nf=mt_in_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=lMT1d sig_type=std_logic lab=ibias}
C {lab_pin.sym} 480 900 0 0 {name=lMT1g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 520 930 0 0 {name=lMT1s sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 900 0 0 {name=lMT1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=MT2
L=mt_l
W=mt_out_w
nf=mt_out_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=lMT2d sig_type=std_logic lab=btail}
C {lab_pin.sym} 680 900 0 0 {name=lMT2g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 720 930 0 0 {name=lMT2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 900 0 0 {name=lMT2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MB1
L=buf_l
W=buf_w
nf=buf_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=lMB1d sig_type=std_logic lab=bd1}
C {lab_pin.sym} 880 900 0 0 {name=lMB1g sig_type=std_logic lab=bg1}
C {lab_pin.sym} 920 930 0 0 {name=lMB1s sig_type=std_logic lab=btail}
C {lab_pin.sym} 920 900 0 0 {name=lMB1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 900 0 0 {name=MB2
L=buf_l
W=buf_w
nf=buf_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1120 870 0 0 {name=lMB2d sig_type=std_logic lab=bd2}
C {lab_pin.sym} 1080 900 0 0 {name=lMB2g sig_type=std_logic lab=bg2}
C {lab_pin.sym} 1120 930 0 0 {name=lMB2s sig_type=std_logic lab=btail}
C {lab_pin.sym} 1120 900 0 0 {name=lMB2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1100 0 0 {name=CC1
model=cap_mim_m3_1
W=cc_side
L=cc_side
MF=1
spiceprefix=X}
C {lab_pin.sym} 100 1070 0 0 {name=lCC1t sig_type=std_logic lab=bg1}
C {lab_pin.sym} 100 1130 0 0 {name=lCC1b sig_type=std_logic lab=p1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 1100 0 0 {name=CC2
model=cap_mim_m3_1
W=cc_side
L=cc_side
MF=1
spiceprefix=X}
C {lab_pin.sym} 250 1070 0 0 {name=lCC2t sig_type=std_logic lab=bg2}
C {lab_pin.sym} 250 1130 0 0 {name=lCC2b sig_type=std_logic lab=p2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 1100 0 0 {name=RB1
L=bias_l
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1070 0 0 {name=lRB1p sig_type=std_logic lab=bbias}
C {lab_pin.sym} 400 1130 0 0 {name=lRB1n sig_type=std_logic lab=bg1}
C {lab_pin.sym} 380 1100 0 0 {name=lRB1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 550 1100 0 0 {name=RB2
L=bias_l
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 550 1070 0 0 {name=lRB2p sig_type=std_logic lab=bbias}
C {lab_pin.sym} 550 1130 0 0 {name=lRB2n sig_type=std_logic lab=bg2}
C {lab_pin.sym} 530 1100 0 0 {name=lRB2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 1300 0 0 {name=RD1
L=bias_l
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 1270 0 0 {name=lRD1p sig_type=std_logic lab=vbuf}
C {lab_pin.sym} 100 1330 0 0 {name=lRD1n sig_type=std_logic lab=bt1}
C {lab_pin.sym} 80 1300 0 0 {name=lRD1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 220 1300 0 0 {name=RD2
L=bias_l
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 220 1270 0 0 {name=lRD2p sig_type=std_logic lab=bt1}
C {lab_pin.sym} 220 1330 0 0 {name=lRD2n sig_type=std_logic lab=bt2}
C {lab_pin.sym} 200 1300 0 0 {name=lRD2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 340 1300 0 0 {name=RD3
L=bias_l
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 340 1270 0 0 {name=lRD3p sig_type=std_logic lab=bt2}
C {lab_pin.sym} 340 1330 0 0 {name=lRD3n sig_type=std_logic lab=bt3}
C {lab_pin.sym} 320 1300 0 0 {name=lRD3b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 1300 0 0 {name=RD4
L=bias_l
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 460 1270 0 0 {name=lRD4p sig_type=std_logic lab=bt3}
C {lab_pin.sym} 460 1330 0 0 {name=lRD4n sig_type=std_logic lab=bt4}
C {lab_pin.sym} 440 1300 0 0 {name=lRD4b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1300 0 0 {name=RD5
L=bias_l
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 580 1270 0 0 {name=lRD5p sig_type=std_logic lab=bt4}
C {lab_pin.sym} 580 1330 0 0 {name=lRD5n sig_type=std_logic lab=bbias}
C {lab_pin.sym} 560 1300 0 0 {name=lRD5b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 1300 0 0 {name=RD6
L=bias_l
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 1270 0 0 {name=lRD6p sig_type=std_logic lab=bbias}
C {lab_pin.sym} 700 1330 0 0 {name=lRD6n sig_type=std_logic lab=bl1}
C {lab_pin.sym} 680 1300 0 0 {name=lRD6b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 1300 0 0 {name=RD7
L=bias_l
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 820 1270 0 0 {name=lRD7p sig_type=std_logic lab=bl1}
C {lab_pin.sym} 820 1330 0 0 {name=lRD7n sig_type=std_logic lab=bl2}
C {lab_pin.sym} 800 1300 0 0 {name=lRD7b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 940 1300 0 0 {name=RD8
L=bias_l
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 940 1270 0 0 {name=lRD8p sig_type=std_logic lab=bl2}
C {lab_pin.sym} 940 1330 0 0 {name=lRD8n sig_type=std_logic lab=bl3}
C {lab_pin.sym} 920 1300 0 0 {name=lRD8b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1060 1300 0 0 {name=RD9
L=bias_l
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1060 1270 0 0 {name=lRD9p sig_type=std_logic lab=bl3}
C {lab_pin.sym} 1060 1330 0 0 {name=lRD9n sig_type=std_logic lab=bl4}
C {lab_pin.sym} 1040 1300 0 0 {name=lRD9b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1180 1300 0 0 {name=RD10
L=bias_l
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1180 1270 0 0 {name=lRD10p sig_type=std_logic lab=bl4}
C {lab_pin.sym} 1180 1330 0 0 {name=lRD10n sig_type=std_logic lab=bl5}
C {lab_pin.sym} 1160 1300 0 0 {name=lRD10b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 1300 0 0 {name=RD11
L=bias_l
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 1270 0 0 {name=lRD11p sig_type=std_logic lab=bl5}
C {lab_pin.sym} 1300 1330 0 0 {name=lRD11n sig_type=std_logic lab=bl6}
C {lab_pin.sym} 1280 1300 0 0 {name=lRD11b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1420 1300 0 0 {name=RD12
L=bias_l
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 1270 0 0 {name=lRD12p sig_type=std_logic lab=bl6}
C {lab_pin.sym} 1420 1330 0 0 {name=lRD12n sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1300 0 0 {name=lRD12b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1100 0 0 {name=CTP1
model=cap_mim_m3_1
W=tune_p_side
L=tune_p_side
MF=1
spiceprefix=X}
C {lab_pin.sym} 700 1070 0 0 {name=lCTP1t sig_type=std_logic lab=bd1}
C {lab_pin.sym} 700 1130 0 0 {name=lCTP1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 1100 0 0 {name=CTP2
model=cap_mim_m3_1
W=tune_p_side
L=tune_p_side
MF=1
spiceprefix=X}
C {lab_pin.sym} 850 1070 0 0 {name=lCTP2t sig_type=std_logic lab=bd2}
C {lab_pin.sym} 850 1130 0 0 {name=lCTP2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1100 0 0 {name=CTS1
model=cap_mim_m3_1
W=tune_s_side
L=tune_s_side
MF=1
spiceprefix=X}
C {lab_pin.sym} 1000 1070 0 0 {name=lCTS1t sig_type=std_logic lab=outp}
C {lab_pin.sym} 1000 1130 0 0 {name=lCTS1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 1100 0 0 {name=CTS2
model=cap_mim_m3_1
W=tune_s_side
L=tune_s_side
MF=1
spiceprefix=X}
C {lab_pin.sym} 1150 1070 0 0 {name=lCTS2t sig_type=std_logic lab=outn}
C {lab_pin.sym} 1150 1130 0 0 {name=lCTS2b sig_type=std_logic lab=vss}
