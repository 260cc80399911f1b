v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p2 lab=in}
C {opin.sym} -400 120 0 0 {name=p3 lab=out}
C {asap7_pfet.sym} 0 0 0 0 {name=Np1 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 -30 0 0 {name=l11 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l12 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {small input load on the last stage} 40 45 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 420 0 0 0 {name=Nn1 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 440 -30 0 0 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 400 0 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 440 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {small input load on the last stage} 460 45 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 840 0 0 0 {name=Np2 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 860 -30 0 0 {name=l23 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 0 0 0 {name=l24 sig_type=std_logic lab=mid}
C {lab_pin.sym} 860 30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {drives the divider and output buffer inputs} 880 45 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1260 0 0 0 {name=Nn2 model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1280 -30 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 1240 0 0 0 {name=l30 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1280 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {drives the divider and output buffer inputs} 1300 45 0 0 0.2 0.2 {}
C {wire.sym} 0 270 0 0 {name=CW1}
C {lab_pin.sym} 0 260 0 0 {name=lw0 sig_type=std_logic lab=in}
C {wire.sym} 150 270 0 0 {name=CW2}
C {lab_pin.sym} 150 260 0 0 {name=lw1 sig_type=std_logic lab=mid}
C {wire.sym} 300 270 0 0 {name=CW3}
C {lab_pin.sym} 300 260 0 0 {name=lw2 sig_type=std_logic lab=out}
T {============================================================
ring_buf.sch : ring output buffer
============================================================} -400 -200 0 0 0.4 0.4 {}
