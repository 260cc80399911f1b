v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p2 lab=in}
C {ipin.sym} -400 120 0 0 {name=p3 lab=rst}
C {opin.sym} -400 160 0 0 {name=p4 lab=clk}
C {asap7_pfet.sym} 0 0 0 0 {name=Nip model=pmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 20 -30 0 0 {name=l12 sig_type=std_logic lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l13 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {3 fins, light load on the ring output} 40 45 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 420 0 0 0 {name=Nin model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 440 -30 0 0 {name=l18 sig_type=std_logic lab=inb}
C {lab_pin.sym} 400 0 0 0 {name=l19 sig_type=std_logic lab=in}
C {lab_pin.sym} 440 30 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l21 sig_type=std_logic lab=vss}
T {3 fins, light load on the ring output} 460 45 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 840 0 0 0 {name=Ngp1 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 860 -30 0 0 {name=l24 sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 0 0 0 {name=l25 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 860 30 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {minimum, holds clk high in reset} 880 45 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 0 0 0 {name=Ngp2 model=pmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 1280 -30 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1240 0 0 0 {name=l31 sig_type=std_logic lab=inb}
C {lab_pin.sym} 1280 30 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {3 fins, the rising clk edge that the cells count} 1300 45 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 220 0 0 {name=Ngn1 model=nmos_rvt nfin=6 l=21n}
C {lab_pin.sym} 20 190 0 0 {name=l36 sig_type=std_logic lab=clk}
C {lab_pin.sym} -20 220 0 0 {name=l37 sig_type=std_logic lab=inb}
C {lab_pin.sym} 20 250 0 0 {name=l38 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 220 0 1 {name=l39 sig_type=std_logic lab=vss}
T {6 fins, two-high stack} 40 265 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 420 220 0 0 {name=Ngn2 model=nmos_rvt nfin=6 l=21n}
C {lab_pin.sym} 440 190 0 0 {name=l42 sig_type=std_logic lab=gn}
C {lab_pin.sym} 400 220 0 0 {name=l43 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 440 250 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 220 0 1 {name=l45 sig_type=std_logic lab=vss}
T {6 fins, two-high stack} 460 265 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 840 220 0 0 {name=Nrp model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 860 190 0 0 {name=l48 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 820 220 0 0 {name=l49 sig_type=std_logic lab=rst}
C {lab_pin.sym} 860 250 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 220 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {static, minimum} 880 265 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1260 220 0 0 {name=Nrn model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 190 0 0 {name=l54 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1240 220 0 0 {name=l55 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1280 250 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 220 0 1 {name=l57 sig_type=std_logic lab=vss}
T {static, minimum} 1300 265 0 0 0.2 0.2 {}
C {wire.sym} 0 490 0 0 {name=CW1}
C {lab_pin.sym} 0 480 0 0 {name=lw0 sig_type=std_logic lab=clk}
C {wire.sym} 150 490 0 0 {name=CW2}
C {lab_pin.sym} 150 480 0 0 {name=lw1 sig_type=std_logic lab=gn}
C {wire.sym} 300 490 0 0 {name=CW3}
C {lab_pin.sym} 300 480 0 0 {name=lw2 sig_type=std_logic lab=in}
C {wire.sym} 450 490 0 0 {name=CW4}
C {lab_pin.sym} 450 480 0 0 {name=lw3 sig_type=std_logic lab=inb}
C {wire.sym} 600 490 0 0 {name=CW5}
C {lab_pin.sym} 600 480 0 0 {name=lw4 sig_type=std_logic lab=rst}
C {wire.sym} 750 490 0 0 {name=CW6}
C {lab_pin.sym} 750 480 0 0 {name=lw5 sig_type=std_logic lab=rstb}
T {========================================================
div_in.sch : divider input buffer and clock gate
========================================================} -400 -160 0 0 0.4 0.4 {}
T {clk is in, held high by rst, so in reset every cell clock is high and the cells hold the state that follows an output edge.} -400 580 0 0 0.25 0.25 {}
T {The first rising in edge after release is the first that the divider counts.} -400 610 0 0 0.25 0.25 {}
