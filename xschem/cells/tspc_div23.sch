v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p2 lab=clk}
C {ipin.sym} -400 120 0 0 {name=p3 lab=modin}
C {ipin.sym} -400 160 0 0 {name=p4 lab=p}
C {ipin.sym} -400 200 0 0 {name=p5 lab=rst}
C {opin.sym} -400 240 0 0 {name=p6 lab=fo}
C {opin.sym} -400 280 0 0 {name=p7 lab=modout}
C {asap7_pfet.sym} 840 0 0 0 {name=Nap1 model=pmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 860 -30 0 0 {name=l27 sig_type=std_logic lab=ax1}
C {lab_pin.sym} 820 0 0 0 {name=l28 sig_type=std_logic lab=fo}
C {lab_pin.sym} 860 30 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {3 fins, three-high stack charges an1 within half a 7.7 GHz cycle} 880 45 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 0 0 0 {name=Nap2 model=pmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 1280 -30 0 0 {name=l33 sig_type=std_logic lab=ax2}
C {lab_pin.sym} 1240 0 0 0 {name=l34 sig_type=std_logic lab=modout}
C {lab_pin.sym} 1280 30 0 0 {name=l35 sig_type=std_logic lab=ax1}
C {lab_pin.sym} 1280 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {3 fins, as the stack} 1300 45 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 220 0 0 {name=Nap3 model=pmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 20 190 0 0 {name=l39 sig_type=std_logic lab=ax2}
C {lab_pin.sym} -20 220 0 0 {name=l40 sig_type=std_logic lab=p}
C {lab_pin.sym} 20 250 0 0 {name=l41 sig_type=std_logic lab=ax1}
C {lab_pin.sym} 20 220 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {3 fins, as the stack} 40 265 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 220 0 0 {name=Nap4 model=pmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 440 190 0 0 {name=l45 sig_type=std_logic lab=an1}
C {lab_pin.sym} 400 220 0 0 {name=l46 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 250 0 0 {name=l47 sig_type=std_logic lab=ax2}
C {lab_pin.sym} 440 220 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {3 fins, as the stack, placed next to an1 to limit charge sharing} 460 265 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 840 220 0 0 {name=Nan1 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 860 190 0 0 {name=l51 sig_type=std_logic lab=an1}
C {lab_pin.sym} 820 220 0 0 {name=l52 sig_type=std_logic lab=fo}
C {lab_pin.sym} 860 250 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 220 0 1 {name=l54 sig_type=std_logic lab=vss}
T {2 fins, single pull-down} 880 265 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1260 220 0 0 {name=Nan2 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1280 190 0 0 {name=l57 sig_type=std_logic lab=an1}
C {lab_pin.sym} 1240 220 0 0 {name=l58 sig_type=std_logic lab=p}
C {lab_pin.sym} 1280 250 0 0 {name=l59 sig_type=std_logic lab=ax3}
C {lab_pin.sym} 1280 220 0 1 {name=l60 sig_type=std_logic lab=vss}
T {p sits next to an1 so that p low isolates ax3 (it lifted an1 at ss)} 1300 265 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 440 0 0 {name=Nan3 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 410 0 0 {name=l63 sig_type=std_logic lab=ax3}
C {lab_pin.sym} -20 440 0 0 {name=l64 sig_type=std_logic lab=modout}
C {lab_pin.sym} 20 470 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l66 sig_type=std_logic lab=vss}
T {2 fins, swallow pull-down} 40 485 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 440 0 0 {name=Nap5 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 440 410 0 0 {name=l69 sig_type=std_logic lab=an2}
C {lab_pin.sym} 400 440 0 0 {name=l70 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 470 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 440 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {2 fins, precharge has half a cycle} 460 485 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 840 440 0 0 {name=Nan4 model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 860 410 0 0 {name=l75 sig_type=std_logic lab=an2}
C {lab_pin.sym} 820 440 0 0 {name=l76 sig_type=std_logic lab=an1}
C {lab_pin.sym} 860 470 0 0 {name=l77 sig_type=std_logic lab=ax4}
C {lab_pin.sym} 860 440 0 1 {name=l78 sig_type=std_logic lab=vss}
T {3 fins, sets the clock-to-fo delay} 880 485 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1260 440 0 0 {name=Nan5 model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 1280 410 0 0 {name=l81 sig_type=std_logic lab=ax4}
C {lab_pin.sym} 1240 440 0 0 {name=l82 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1280 470 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 440 0 1 {name=l84 sig_type=std_logic lab=vss}
T {3 fins, sets the clock-to-fo delay} 1300 485 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 660 0 0 {name=Nap6 model=pmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 20 630 0 0 {name=l87 sig_type=std_logic lab=fo}
C {lab_pin.sym} -20 660 0 0 {name=l88 sig_type=std_logic lab=an2}
C {lab_pin.sym} 20 690 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 660 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {3 fins, fo clocks the next cell} 40 705 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 420 660 0 0 {name=Nan6 model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 440 630 0 0 {name=l93 sig_type=std_logic lab=fo}
C {lab_pin.sym} 400 660 0 0 {name=l94 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 690 0 0 {name=l95 sig_type=std_logic lab=ax5}
C {lab_pin.sym} 440 660 0 1 {name=l96 sig_type=std_logic lab=vss}
T {3 fins, fo clocks the next cell} 460 705 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 840 660 0 0 {name=Nan7 model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 860 630 0 0 {name=l99 sig_type=std_logic lab=ax5}
C {lab_pin.sym} 820 660 0 0 {name=l100 sig_type=std_logic lab=an2}
C {lab_pin.sym} 860 690 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 660 0 1 {name=l102 sig_type=std_logic lab=vss}
T {3 fins, fo clocks the next cell} 880 705 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1260 660 0 0 {name=Nan8 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 630 0 0 {name=l105 sig_type=std_logic lab=an2}
C {lab_pin.sym} 1240 660 0 0 {name=l106 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1280 690 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 660 0 1 {name=l108 sig_type=std_logic lab=vss}
T {minimum, acts only while clk is held high} 1300 705 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 880 0 0 {name=Nbp1 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 850 0 0 {name=l111 sig_type=std_logic lab=bx1}
C {lab_pin.sym} -20 880 0 0 {name=l112 sig_type=std_logic lab=fo}
C {lab_pin.sym} 20 910 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 880 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {2 fins, modulus path has a whole cycle} 40 925 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 880 0 0 {name=Nbp2 model=pmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 440 850 0 0 {name=l117 sig_type=std_logic lab=bx1}
C {lab_pin.sym} 400 880 0 0 {name=l118 sig_type=std_logic lab=modin}
C {lab_pin.sym} 440 910 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 880 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {3 fins, bn1 must recover between modin falling and the next clk edge} 460 925 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 840 880 0 0 {name=Nbp3 model=pmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 860 850 0 0 {name=l123 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 820 880 0 0 {name=l124 sig_type=std_logic lab=clk}
C {lab_pin.sym} 860 910 0 0 {name=l125 sig_type=std_logic lab=bx1}
C {lab_pin.sym} 860 880 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {3 fins, as Nbp2, placed next to bn1} 880 925 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1260 880 0 0 {name=Nbn1 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1280 850 0 0 {name=l129 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 1240 880 0 0 {name=l130 sig_type=std_logic lab=fo}
C {lab_pin.sym} 1280 910 0 0 {name=l131 sig_type=std_logic lab=bx2}
C {lab_pin.sym} 1280 880 0 1 {name=l132 sig_type=std_logic lab=vss}
T {2 fins, modulus path has a whole cycle} 1300 925 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 1100 0 0 {name=Nbn2 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 1070 0 0 {name=l135 sig_type=std_logic lab=bx2}
C {lab_pin.sym} -20 1100 0 0 {name=l136 sig_type=std_logic lab=modin}
C {lab_pin.sym} 20 1130 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l138 sig_type=std_logic lab=vss}
T {2 fins, modulus path has a whole cycle} 40 1145 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 1100 0 0 {name=Nbp4 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 440 1070 0 0 {name=l141 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 400 1100 0 0 {name=l142 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 1130 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1100 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {2 fins, precharge} 460 1145 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 840 1100 0 0 {name=Nbn3 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 860 1070 0 0 {name=l147 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 820 1100 0 0 {name=l148 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 860 1130 0 0 {name=l149 sig_type=std_logic lab=bx3}
C {lab_pin.sym} 860 1100 0 1 {name=l150 sig_type=std_logic lab=vss}
T {2 fins, modulus path has a whole cycle} 880 1145 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1260 1100 0 0 {name=Nbn4 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1280 1070 0 0 {name=l153 sig_type=std_logic lab=bx3}
C {lab_pin.sym} 1240 1100 0 0 {name=l154 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1280 1130 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1100 0 1 {name=l156 sig_type=std_logic lab=vss}
T {2 fins, modulus path has a whole cycle} 1300 1145 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 1320 0 0 {name=Nbp5 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 1290 0 0 {name=l159 sig_type=std_logic lab=modb}
C {lab_pin.sym} -20 1320 0 0 {name=l160 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 20 1350 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1320 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {2 fins, drives one inverter} 40 1365 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 420 1320 0 0 {name=Nbn5 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 440 1290 0 0 {name=l165 sig_type=std_logic lab=modb}
C {lab_pin.sym} 400 1320 0 0 {name=l166 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 1350 0 0 {name=l167 sig_type=std_logic lab=bx4}
C {lab_pin.sym} 440 1320 0 1 {name=l168 sig_type=std_logic lab=vss}
T {2 fins, drives one inverter} 460 1365 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 840 1320 0 0 {name=Nbn6 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 860 1290 0 0 {name=l171 sig_type=std_logic lab=bx4}
C {lab_pin.sym} 820 1320 0 0 {name=l172 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 860 1350 0 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1320 0 1 {name=l174 sig_type=std_logic lab=vss}
T {2 fins, drives one inverter} 880 1365 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1260 1320 0 0 {name=Nbn7 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 1290 0 0 {name=l177 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 1240 1320 0 0 {name=l178 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1280 1350 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1320 0 1 {name=l180 sig_type=std_logic lab=vss}
T {minimum, acts only while clk is held high} 1300 1365 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 1540 0 0 {name=Nmp model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 1510 0 0 {name=l183 sig_type=std_logic lab=modout}
C {lab_pin.sym} -20 1540 0 0 {name=l184 sig_type=std_logic lab=modb}
C {lab_pin.sym} 20 1570 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1540 0 1 {name=l186 sig_type=std_logic lab=vdd}
T {2 fins, modout loads this cell and the previous one} 40 1585 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 420 1540 0 0 {name=Nmn model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 440 1510 0 0 {name=l189 sig_type=std_logic lab=modout}
C {lab_pin.sym} 400 1540 0 0 {name=l190 sig_type=std_logic lab=modb}
C {lab_pin.sym} 440 1570 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1540 0 1 {name=l192 sig_type=std_logic lab=vss}
T {4 fins, a falling modout must reach the previous cell within its clk cycle} 460 1585 0 0 0.2 0.2 {}
C {wire.sym} 0 1810 0 0 {name=CW1}
C {lab_pin.sym} 0 1800 0 0 {name=lw0 sig_type=std_logic lab=an1}
C {wire.sym} 150 1810 0 0 {name=CW2}
C {lab_pin.sym} 150 1800 0 0 {name=lw1 sig_type=std_logic lab=an2}
C {wire.sym} 300 1810 0 0 {name=CW3}
C {lab_pin.sym} 300 1800 0 0 {name=lw2 sig_type=std_logic lab=ax1}
C {wire.sym} 450 1810 0 0 {name=CW4}
C {lab_pin.sym} 450 1800 0 0 {name=lw3 sig_type=std_logic lab=ax2}
C {wire.sym} 600 1810 0 0 {name=CW5}
C {lab_pin.sym} 600 1800 0 0 {name=lw4 sig_type=std_logic lab=ax3}
C {wire.sym} 750 1810 0 0 {name=CW6}
C {lab_pin.sym} 750 1800 0 0 {name=lw5 sig_type=std_logic lab=ax4}
C {wire.sym} 900 1810 0 0 {name=CW7}
C {lab_pin.sym} 900 1800 0 0 {name=lw6 sig_type=std_logic lab=ax5}
C {wire.sym} 1050 1810 0 0 {name=CW8}
C {lab_pin.sym} 1050 1800 0 0 {name=lw7 sig_type=std_logic lab=bn1}
C {wire.sym} 0 1870 0 0 {name=CW9}
C {lab_pin.sym} 0 1860 0 0 {name=lw8 sig_type=std_logic lab=bn2}
C {wire.sym} 150 1870 0 0 {name=CW10}
C {lab_pin.sym} 150 1860 0 0 {name=lw9 sig_type=std_logic lab=bx1}
C {wire.sym} 300 1870 0 0 {name=CW11}
C {lab_pin.sym} 300 1860 0 0 {name=lw10 sig_type=std_logic lab=bx2}
C {wire.sym} 450 1870 0 0 {name=CW12}
C {lab_pin.sym} 450 1860 0 0 {name=lw11 sig_type=std_logic lab=bx3}
C {wire.sym} 600 1870 0 0 {name=CW13}
C {lab_pin.sym} 600 1860 0 0 {name=lw12 sig_type=std_logic lab=bx4}
C {wire.sym} 750 1870 0 0 {name=CW14}
C {lab_pin.sym} 750 1860 0 0 {name=lw13 sig_type=std_logic lab=clk}
C {wire.sym} 900 1870 0 0 {name=CW15}
C {lab_pin.sym} 900 1860 0 0 {name=lw14 sig_type=std_logic lab=fo}
C {wire.sym} 1050 1870 0 0 {name=CW16}
C {lab_pin.sym} 1050 1860 0 0 {name=lw15 sig_type=std_logic lab=modb}
C {wire.sym} 0 1930 0 0 {name=CW17}
C {lab_pin.sym} 0 1920 0 0 {name=lw16 sig_type=std_logic lab=modin}
C {wire.sym} 150 1930 0 0 {name=CW18}
C {lab_pin.sym} 150 1920 0 0 {name=lw17 sig_type=std_logic lab=modout}
C {wire.sym} 300 1930 0 0 {name=CW19}
C {lab_pin.sym} 300 1920 0 0 {name=lw18 sig_type=std_logic lab=p}
C {wire.sym} 450 1930 0 0 {name=CW20}
C {lab_pin.sym} 450 1920 0 0 {name=lw19 sig_type=std_logic lab=rst}
T {========================================================
tspc_div23.sch : TSPC divide-by-2/3 cell
========================================================} -400 -160 0 0 0.4 0.4 {}
T {fo toggles on each rising clk edge and stays low for one extra cycle when modout and p are both high.} -400 2020 0 0 0.25 0.25 {}
T {modout is fo AND modin, registered, so it is high for one clk cycle in each modin window.} -400 2050 0 0 0.25 0.25 {}
T {Reset pulls an2 and bn2 low while clk is held high, so fo is high and modout low. That is the state just after an output edge, so the first output edge after release comes exactly one count later.} -400 2080 0 0 0.25 0.25 {}
T {The reset devices are weak because they act only while clk is high, when the precharge devices are off.} -400 2110 0 0 0.25 0.25 {}
