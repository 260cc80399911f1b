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
C {asap7_nfet.sym} 0 0 0 0 {name=Nn1 model=nmos_rvt nfin=28 l=21n}
C {lab_pin.sym} 20 -30 0 0 {name=l11 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l12 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {W/L near 100 for low input-referred noise} 40 45 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 0 0 0 {name=Np1 model=pmos_rvt nfin=28 l=21n}
C {lab_pin.sym} 440 -30 0 0 {name=l17 sig_type=std_logic lab=x1}
C {lab_pin.sym} 400 0 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 440 30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {matched to Nn1 for a mid-rail threshold} 460 45 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 840 0 0 0 {name=Nn2 model=nmos_rvt nfin=8 l=21n}
C {lab_pin.sym} 860 -30 0 0 {name=l23 sig_type=std_logic lab=x2}
C {lab_pin.sym} 820 0 0 0 {name=l24 sig_type=std_logic lab=x1}
C {lab_pin.sym} 860 30 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l26 sig_type=std_logic lab=vss}
T {taper of about 3.5} 880 45 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 0 0 0 {name=Np2 model=pmos_rvt nfin=8 l=21n}
C {lab_pin.sym} 1280 -30 0 0 {name=l29 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1240 0 0 0 {name=l30 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1280 30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 220 0 0 {name=Nn3 model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 20 190 0 0 {name=l34 sig_type=std_logic lab=x3}
C {lab_pin.sym} -20 220 0 0 {name=l35 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 250 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l37 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 420 220 0 0 {name=Np3 model=pmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 440 190 0 0 {name=l39 sig_type=std_logic lab=x3}
C {lab_pin.sym} 400 220 0 0 {name=l40 sig_type=std_logic lab=x2}
C {lab_pin.sym} 440 250 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 220 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 220 0 0 {name=Nn4 model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 860 190 0 0 {name=l44 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 220 0 0 {name=l45 sig_type=std_logic lab=x3}
C {lab_pin.sym} 860 250 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 220 0 1 {name=l47 sig_type=std_logic lab=vss}
T {drives the PFD ref input and the logic clock} 880 265 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 220 0 0 {name=Np4 model=pmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 1280 190 0 0 {name=l50 sig_type=std_logic lab=out}
C {lab_pin.sym} 1240 220 0 0 {name=l51 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1280 250 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 220 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {wire.sym} 0 490 0 0 {name=CW1}
C {lab_pin.sym} 0 480 0 0 {name=lw0 sig_type=std_logic lab=in}
C {wire.sym} 150 490 0 0 {name=CW2}
C {lab_pin.sym} 150 480 0 0 {name=lw1 sig_type=std_logic lab=out}
C {wire.sym} 300 490 0 0 {name=CW3}
C {lab_pin.sym} 300 480 0 0 {name=lw2 sig_type=std_logic lab=x1}
C {wire.sym} 450 490 0 0 {name=CW4}
C {lab_pin.sym} 450 480 0 0 {name=lw3 sig_type=std_logic lab=x2}
C {wire.sym} 600 490 0 0 {name=CW5}
C {lab_pin.sym} 600 480 0 0 {name=lw4 sig_type=std_logic lab=x3}
T {============================================================
refbuf.sch : reference clock squaring buffer
============================================================} -400 -160 0 0 0.4 0.4 {}
