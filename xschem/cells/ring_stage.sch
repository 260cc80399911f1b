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
C {ipin.sym} -400 160 0 0 {name=p4 lab=vbp}
C {ipin.sym} -400 200 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 240 0 0 {name=p6 lab=b0}
C {ipin.sym} -400 280 0 0 {name=p7 lab=b1}
C {ipin.sym} -400 320 0 0 {name=p8 lab=b2}
C {ipin.sym} -400 360 0 0 {name=p9 lab=b3}
C {ipin.sym} -400 400 0 0 {name=p10 lab=b4}
C {ipin.sym} -400 440 0 0 {name=p11 lab=setp}
C {ipin.sym} -400 480 0 0 {name=p12 lab=setn}
C {asap7_pfet.sym} 0 0 0 0 {name=Nps model=pmos_rvt nfin=144 l=42n}
C {lab_pin.sym} 20 -30 0 0 {name=l20 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 0 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 30 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {PMOS starve, twice minimum length for flicker noise, 3/4 of the vbp diode} 40 45 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 0 0 0 {name=Npi model=pmos_rvt nfin=36 l=21n}
C {lab_pin.sym} 440 -30 0 0 {name=l26 sig_type=std_logic lab=out}
C {lab_pin.sym} 400 0 0 0 {name=l27 sig_type=std_logic lab=in}
C {lab_pin.sym} 440 30 0 0 {name=l28 sig_type=std_logic lab=xp}
C {lab_pin.sym} 440 0 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {switching device at minimum length for speed} 460 45 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 840 0 0 0 {name=Nni model=nmos_rvt nfin=36 l=21n}
C {lab_pin.sym} 860 -30 0 0 {name=l32 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 0 0 0 {name=l33 sig_type=std_logic lab=in}
C {lab_pin.sym} 860 30 0 0 {name=l34 sig_type=std_logic lab=xn}
C {lab_pin.sym} 860 0 0 1 {name=l35 sig_type=std_logic lab=vss}
T {switching device at minimum length for speed} 880 45 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1260 0 0 0 {name=Nns model=nmos_rvt nfin=108 l=42n}
C {lab_pin.sym} 1280 -30 0 0 {name=l38 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1240 0 0 0 {name=l39 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 30 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l41 sig_type=std_logic lab=vss}
T {NMOS starve, twice minimum length, 9/8 of the vbn diode} 1300 45 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 220 0 0 {name=Nset model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 20 190 0 0 {name=l44 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 220 0 0 {name=l45 sig_type=std_logic lab=setp}
C {lab_pin.sym} 20 250 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 220 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {holds out high while setp is low} 40 265 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 420 220 0 0 {name=Nrst model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 440 190 0 0 {name=l50 sig_type=std_logic lab=out}
C {lab_pin.sym} 400 220 0 0 {name=l51 sig_type=std_logic lab=setn}
C {lab_pin.sym} 440 250 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 220 0 1 {name=l53 sig_type=std_logic lab=vss}
T {holds out low while setn is high} 460 265 0 0 0.2 0.2 {}
C {cap.sym} 840 220 0 0 {name=Cfx value=3.6f}
C {lab_pin.sym} 840 190 0 0 {name=l56 sig_type=std_logic lab=out}
C {lab_pin.sym} 840 250 0 0 {name=l57 sig_type=std_logic lab=vss}
T {fixed load, sets band 0 so that the slow corner with doubled wire loads still reaches 7.7 GHz} 880 265 0 0 0.2 0.2 {}
C {cap.sym} 1260 220 0 0 {name=C0 value=1.68f}
C {lab_pin.sym} 1260 190 0 0 {name=l60 sig_type=std_logic lab=out}
C {lab_pin.sym} 1260 250 0 0 {name=l61 sig_type=std_logic lab=s0}
T {band unit} 1300 265 0 0 0.2 0.2 {}
C {cap.sym} 0 440 0 0 {name=C1 value=3.20f}
C {lab_pin.sym} 0 410 0 0 {name=l64 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 470 0 0 {name=l65 sig_type=std_logic lab=s1}
T {2 units less 5%, because the open LSB keeps more of its own capacitance} 40 485 0 0 0.2 0.2 {}
C {cap.sym} 420 440 0 0 {name=C2 value=6.40f}
C {lab_pin.sym} 420 410 0 0 {name=l68 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 470 0 0 {name=l69 sig_type=std_logic lab=s2}
T {4 units less 5%} 460 485 0 0 0.2 0.2 {}
C {cap.sym} 840 440 0 0 {name=C3 value=12.76f}
C {lab_pin.sym} 840 410 0 0 {name=l72 sig_type=std_logic lab=out}
C {lab_pin.sym} 840 470 0 0 {name=l73 sig_type=std_logic lab=s3}
T {8 units less 5%} 880 485 0 0 0.2 0.2 {}
C {cap.sym} 1260 440 0 0 {name=C4 value=25.52f}
C {lab_pin.sym} 1260 410 0 0 {name=l76 sig_type=std_logic lab=out}
C {lab_pin.sym} 1260 470 0 0 {name=l77 sig_type=std_logic lab=s4}
T {16 units less 5%} 1300 485 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 660 0 0 {name=Nw0 model=nmos_rvt nfin=6 l=21n}
C {lab_pin.sym} 20 630 0 0 {name=l80 sig_type=std_logic lab=s0}
C {lab_pin.sym} -20 660 0 0 {name=l81 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 690 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l83 sig_type=std_logic lab=vss}
T {switch scaled with its capacitor at 6 fins a unit, which keeps the open drain and its junction near 8% of the unit} 40 705 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 420 660 0 0 {name=Nw1 model=nmos_rvt nfin=12 l=21n}
C {lab_pin.sym} 440 630 0 0 {name=l86 sig_type=std_logic lab=s1}
C {lab_pin.sym} 400 660 0 0 {name=l87 sig_type=std_logic lab=b1}
C {lab_pin.sym} 440 690 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 660 0 1 {name=l89 sig_type=std_logic lab=vss}
T {switch scaled with its capacitor at 6 fins a unit, which keeps the open drain and its junction near 8% of the unit} 460 705 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 840 660 0 0 {name=Nw2 model=nmos_rvt nfin=24 l=21n}
C {lab_pin.sym} 860 630 0 0 {name=l92 sig_type=std_logic lab=s2}
C {lab_pin.sym} 820 660 0 0 {name=l93 sig_type=std_logic lab=b2}
C {lab_pin.sym} 860 690 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 660 0 1 {name=l95 sig_type=std_logic lab=vss}
T {switch scaled with its capacitor at 6 fins a unit, which keeps the open drain and its junction near 8% of the unit} 880 705 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1260 660 0 0 {name=Nw3 model=nmos_rvt nfin=48 l=21n}
C {lab_pin.sym} 1280 630 0 0 {name=l98 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1240 660 0 0 {name=l99 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1280 690 0 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 660 0 1 {name=l101 sig_type=std_logic lab=vss}
T {switch scaled with its capacitor at 6 fins a unit, which keeps the open drain and its junction near 8% of the unit} 1300 705 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 880 0 0 {name=Nw4 model=nmos_rvt nfin=96 l=21n}
C {lab_pin.sym} 20 850 0 0 {name=l104 sig_type=std_logic lab=s4}
C {lab_pin.sym} -20 880 0 0 {name=l105 sig_type=std_logic lab=b4}
C {lab_pin.sym} 20 910 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l107 sig_type=std_logic lab=vss}
T {switch scaled with its capacitor at 6 fins a unit, which keeps the open drain and its junction near 8% of the unit} 40 925 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 880 0 0 {name=Nk0 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 440 850 0 0 {name=l110 sig_type=std_logic lab=k0}
C {lab_pin.sym} 400 880 0 0 {name=l111 sig_type=std_logic lab=b0}
C {lab_pin.sym} 440 910 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 880 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {bottom-plate bias switch, off while the bit is on} 460 925 0 0 0.2 0.2 {}
C {res.sym} 840 880 0 0 {name=Rk0 value=200k}
C {lab_pin.sym} 840 850 0 0 {name=l116 sig_type=std_logic lab=k0}
C {lab_pin.sym} 840 910 0 0 {name=l117 sig_type=std_logic lab=s0}
T {holds the open bottom plate near vdd, R times C equal on every bit} 880 925 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 880 0 0 {name=Nk1 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1280 850 0 0 {name=l120 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1240 880 0 0 {name=l121 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1280 910 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 880 0 1 {name=l123 sig_type=std_logic lab=vdd}
T {bottom-plate bias switch, off while the bit is on} 1300 925 0 0 0.2 0.2 {}
C {res.sym} 0 1100 0 0 {name=Rk1 value=100k}
C {lab_pin.sym} 0 1070 0 0 {name=l126 sig_type=std_logic lab=k1}
C {lab_pin.sym} 0 1130 0 0 {name=l127 sig_type=std_logic lab=s1}
T {holds the open bottom plate near vdd, R times C equal on every bit} 40 1145 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 1100 0 0 {name=Nk2 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 440 1070 0 0 {name=l130 sig_type=std_logic lab=k2}
C {lab_pin.sym} 400 1100 0 0 {name=l131 sig_type=std_logic lab=b2}
C {lab_pin.sym} 440 1130 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1100 0 1 {name=l133 sig_type=std_logic lab=vdd}
T {bottom-plate bias switch, off while the bit is on} 460 1145 0 0 0.2 0.2 {}
C {res.sym} 840 1100 0 0 {name=Rk2 value=50k}
C {lab_pin.sym} 840 1070 0 0 {name=l136 sig_type=std_logic lab=k2}
C {lab_pin.sym} 840 1130 0 0 {name=l137 sig_type=std_logic lab=s2}
T {holds the open bottom plate near vdd, R times C equal on every bit} 880 1145 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 1100 0 0 {name=Nk3 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1280 1070 0 0 {name=l140 sig_type=std_logic lab=k3}
C {lab_pin.sym} 1240 1100 0 0 {name=l141 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1280 1130 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1100 0 1 {name=l143 sig_type=std_logic lab=vdd}
T {bottom-plate bias switch, off while the bit is on} 1300 1145 0 0 0.2 0.2 {}
C {res.sym} 0 1320 0 0 {name=Rk3 value=25k}
C {lab_pin.sym} 0 1290 0 0 {name=l146 sig_type=std_logic lab=k3}
C {lab_pin.sym} 0 1350 0 0 {name=l147 sig_type=std_logic lab=s3}
T {holds the open bottom plate near vdd, R times C equal on every bit} 40 1365 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 1320 0 0 {name=Nk4 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 440 1290 0 0 {name=l150 sig_type=std_logic lab=k4}
C {lab_pin.sym} 400 1320 0 0 {name=l151 sig_type=std_logic lab=b4}
C {lab_pin.sym} 440 1350 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1320 0 1 {name=l153 sig_type=std_logic lab=vdd}
T {bottom-plate bias switch, off while the bit is on} 460 1365 0 0 0.2 0.2 {}
C {res.sym} 840 1320 0 0 {name=Rk4 value=12.5k}
C {lab_pin.sym} 840 1290 0 0 {name=l156 sig_type=std_logic lab=k4}
C {lab_pin.sym} 840 1350 0 0 {name=l157 sig_type=std_logic lab=s4}
T {holds the open bottom plate near vdd, R times C equal on every bit} 880 1365 0 0 0.2 0.2 {}
C {wire.sym} 0 1590 0 0 {name=CW1}
C {lab_pin.sym} 0 1580 0 0 {name=lw0 sig_type=std_logic lab=b0}
C {wire.sym} 150 1590 0 0 {name=CW2}
C {lab_pin.sym} 150 1580 0 0 {name=lw1 sig_type=std_logic lab=b1}
C {wire.sym} 300 1590 0 0 {name=CW3}
C {lab_pin.sym} 300 1580 0 0 {name=lw2 sig_type=std_logic lab=b2}
C {wire.sym} 450 1590 0 0 {name=CW4}
C {lab_pin.sym} 450 1580 0 0 {name=lw3 sig_type=std_logic lab=b3}
C {wire.sym} 600 1590 0 0 {name=CW5}
C {lab_pin.sym} 600 1580 0 0 {name=lw4 sig_type=std_logic lab=b4}
C {wire.sym} 750 1590 0 0 {name=CW6}
C {lab_pin.sym} 750 1580 0 0 {name=lw5 sig_type=std_logic lab=in}
C {wire.sym} 900 1590 0 0 {name=CW7}
C {lab_pin.sym} 900 1580 0 0 {name=lw6 sig_type=std_logic lab=k0}
C {wire.sym} 1050 1590 0 0 {name=CW8}
C {lab_pin.sym} 1050 1580 0 0 {name=lw7 sig_type=std_logic lab=k1}
C {wire.sym} 0 1650 0 0 {name=CW9}
C {lab_pin.sym} 0 1640 0 0 {name=lw8 sig_type=std_logic lab=k2}
C {wire.sym} 150 1650 0 0 {name=CW10}
C {lab_pin.sym} 150 1640 0 0 {name=lw9 sig_type=std_logic lab=k3}
C {wire.sym} 300 1650 0 0 {name=CW11}
C {lab_pin.sym} 300 1640 0 0 {name=lw10 sig_type=std_logic lab=k4}
C {wire.sym} 450 1650 0 0 {name=CW12}
C {lab_pin.sym} 450 1640 0 0 {name=lw11 sig_type=std_logic lab=out}
C {wire.sym} 600 1650 0 0 {name=CW13}
C {lab_pin.sym} 600 1640 0 0 {name=lw12 sig_type=std_logic lab=s0}
C {wire.sym} 750 1650 0 0 {name=CW14}
C {lab_pin.sym} 750 1640 0 0 {name=lw13 sig_type=std_logic lab=s1}
C {wire.sym} 900 1650 0 0 {name=CW15}
C {lab_pin.sym} 900 1640 0 0 {name=lw14 sig_type=std_logic lab=s2}
C {wire.sym} 1050 1650 0 0 {name=CW16}
C {lab_pin.sym} 1050 1640 0 0 {name=lw15 sig_type=std_logic lab=s3}
C {wire.sym} 0 1710 0 0 {name=CW17}
C {lab_pin.sym} 0 1700 0 0 {name=lw16 sig_type=std_logic lab=s4}
C {wire.sym} 150 1710 0 0 {name=CW18}
C {lab_pin.sym} 150 1700 0 0 {name=lw17 sig_type=std_logic lab=setn}
C {wire.sym} 300 1710 0 0 {name=CW19}
C {lab_pin.sym} 300 1700 0 0 {name=lw18 sig_type=std_logic lab=setp}
C {wire.sym} 450 1710 0 0 {name=CW20}
C {lab_pin.sym} 450 1700 0 0 {name=lw19 sig_type=std_logic lab=vbn}
C {wire.sym} 600 1710 0 0 {name=CW21}
C {lab_pin.sym} 600 1700 0 0 {name=lw20 sig_type=std_logic lab=vbp}
C {wire.sym} 750 1710 0 0 {name=CW22}
C {lab_pin.sym} 750 1700 0 0 {name=lw21 sig_type=std_logic lab=xn}
C {wire.sym} 900 1710 0 0 {name=CW23}
C {lab_pin.sym} 900 1700 0 0 {name=lw22 sig_type=std_logic lab=xp}
T {============================================================
ring_stage.sch : starved inverter stage with band bank
============================================================} -400 -200 0 0 0.4 0.4 {}
T {Every device, capacitor and keeper is sized for a stage at about four times the current of a 0.5 mW ring,} -400 1790 0 0 0.25 0.25 {}
T {so that the 0.15 fF wire load on each net stays a small share of the node. Doubling it moves band 0 at ss by about 7%.} -400 1820 0 0 0.25 0.25 {}
