v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p2 lab=ref}
C {ipin.sym} -400 120 0 0 {name=p3 lab=div}
C {ipin.sym} -400 160 0 0 {name=p4 lab=en}
C {opin.sym} -400 200 0 0 {name=p5 lab=up}
C {opin.sym} -400 240 0 0 {name=p6 lab=dn}
C {opin.sym} -400 280 0 0 {name=p7 lab=slip}
C {asap7_pfet.sym} 0 0 0 0 {name=Nua model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 -30 0 0 {name=l15 sig_type=std_logic lab=ua}
C {lab_pin.sym} -20 0 0 0 {name=l16 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {precharge while ref is low} 40 45 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 0 0 0 {name=Nub model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 440 -30 0 0 {name=l21 sig_type=std_logic lab=ux}
C {lab_pin.sym} 400 0 0 0 {name=l22 sig_type=std_logic lab=ref}
C {lab_pin.sym} 440 30 0 0 {name=l23 sig_type=std_logic lab=ua}
C {lab_pin.sym} 440 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 0 0 0 {name=Nuc model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 860 -30 0 0 {name=l26 sig_type=std_logic lab=ux}
C {lab_pin.sym} 820 0 0 0 {name=l27 sig_type=std_logic lab=rst}
C {lab_pin.sym} 860 30 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l29 sig_type=std_logic lab=vss}
T {reset} 880 45 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 0 0 0 {name=Nud model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1280 -30 0 0 {name=l32 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1240 0 0 0 {name=l33 sig_type=std_logic lab=ux}
C {lab_pin.sym} 1280 30 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 220 0 0 {name=Nue model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 190 0 0 {name=l37 sig_type=std_logic lab=upb}
C {lab_pin.sym} -20 220 0 0 {name=l38 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 250 0 0 {name=l39 sig_type=std_logic lab=uy}
C {lab_pin.sym} 20 220 0 1 {name=l40 sig_type=std_logic lab=vss}
T {evaluates on the ref edge} 40 265 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 420 220 0 0 {name=Nuf model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 440 190 0 0 {name=l43 sig_type=std_logic lab=uy}
C {lab_pin.sym} 400 220 0 0 {name=l44 sig_type=std_logic lab=ux}
C {lab_pin.sym} 440 250 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 220 0 1 {name=l46 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 840 220 0 0 {name=Nug model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 860 190 0 0 {name=l48 sig_type=std_logic lab=up}
C {lab_pin.sym} 820 220 0 0 {name=l49 sig_type=std_logic lab=upb}
C {lab_pin.sym} 860 250 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 220 0 1 {name=l51 sig_type=std_logic lab=vss}
T {drives both pumps} 880 265 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 220 0 0 {name=Nuh model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1280 190 0 0 {name=l54 sig_type=std_logic lab=up}
C {lab_pin.sym} 1240 220 0 0 {name=l55 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1280 250 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 220 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 0 440 0 0 {name=Nuk model=pmos_rvt nfin=1 l=63n}
C {lab_pin.sym} 20 410 0 0 {name=l59 sig_type=std_logic lab=upb}
C {lab_pin.sym} -20 440 0 0 {name=l60 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 470 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {weak keeper, holds upb through long pulses and at DC} 40 485 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 420 440 0 0 {name=Nul model=nmos_rvt nfin=1 l=63n}
C {lab_pin.sym} 440 410 0 0 {name=l65 sig_type=std_logic lab=upb}
C {lab_pin.sym} 400 440 0 0 {name=l66 sig_type=std_logic lab=up}
C {lab_pin.sym} 440 470 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 440 0 1 {name=l68 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 840 440 0 0 {name=Nda model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 860 410 0 0 {name=l70 sig_type=std_logic lab=da}
C {lab_pin.sym} 820 440 0 0 {name=l71 sig_type=std_logic lab=rst}
C {lab_pin.sym} 860 470 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 440 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1260 440 0 0 {name=Ndb model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1280 410 0 0 {name=l75 sig_type=std_logic lab=dx}
C {lab_pin.sym} 1240 440 0 0 {name=l76 sig_type=std_logic lab=div}
C {lab_pin.sym} 1280 470 0 0 {name=l77 sig_type=std_logic lab=da}
C {lab_pin.sym} 1280 440 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 660 0 0 {name=Ndc model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 630 0 0 {name=l80 sig_type=std_logic lab=dx}
C {lab_pin.sym} -20 660 0 0 {name=l81 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 690 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l83 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 420 660 0 0 {name=Ndd model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 440 630 0 0 {name=l85 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 400 660 0 0 {name=l86 sig_type=std_logic lab=dx}
C {lab_pin.sym} 440 690 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 660 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 660 0 0 {name=Nde model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 860 630 0 0 {name=l90 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 820 660 0 0 {name=l91 sig_type=std_logic lab=div}
C {lab_pin.sym} 860 690 0 0 {name=l92 sig_type=std_logic lab=dy}
C {lab_pin.sym} 860 660 0 1 {name=l93 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1260 660 0 0 {name=Ndf model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1280 630 0 0 {name=l95 sig_type=std_logic lab=dy}
C {lab_pin.sym} 1240 660 0 0 {name=l96 sig_type=std_logic lab=dx}
C {lab_pin.sym} 1280 690 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 660 0 1 {name=l98 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 0 880 0 0 {name=Ndg model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 20 850 0 0 {name=l100 sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 880 0 0 {name=l101 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 20 910 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l103 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 420 880 0 0 {name=Ndh model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 440 850 0 0 {name=l105 sig_type=std_logic lab=dn}
C {lab_pin.sym} 400 880 0 0 {name=l106 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 440 910 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 880 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 840 880 0 0 {name=Ndk model=pmos_rvt nfin=1 l=63n}
C {lab_pin.sym} 860 850 0 0 {name=l110 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 820 880 0 0 {name=l111 sig_type=std_logic lab=dn}
C {lab_pin.sym} 860 910 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 880 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {weak keeper} 880 925 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1260 880 0 0 {name=Ndl model=nmos_rvt nfin=1 l=63n}
C {lab_pin.sym} 1280 850 0 0 {name=l116 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1240 880 0 0 {name=l117 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1280 910 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 880 0 1 {name=l119 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 0 1100 0 0 {name=Nra model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 1070 0 0 {name=l121 sig_type=std_logic lab=ra}
C {lab_pin.sym} -20 1100 0 0 {name=l122 sig_type=std_logic lab=upb}
C {lab_pin.sym} 20 1130 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {NOR of upb and dnb, the loop delay sets the reset pulse} 40 1145 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 1100 0 0 {name=Nrb model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 440 1070 0 0 {name=l127 sig_type=std_logic lab=both}
C {lab_pin.sym} 400 1100 0 0 {name=l128 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 440 1130 0 0 {name=l129 sig_type=std_logic lab=ra}
C {lab_pin.sym} 440 1100 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 1100 0 0 {name=Nrc model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 860 1070 0 0 {name=l132 sig_type=std_logic lab=both}
C {lab_pin.sym} 820 1100 0 0 {name=l133 sig_type=std_logic lab=upb}
C {lab_pin.sym} 860 1130 0 0 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1100 0 1 {name=l135 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1260 1100 0 0 {name=Nrd model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 1070 0 0 {name=l137 sig_type=std_logic lab=both}
C {lab_pin.sym} 1240 1100 0 0 {name=l138 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1280 1130 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1100 0 1 {name=l140 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 0 1320 0 0 {name=Nri model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 1290 0 0 {name=l142 sig_type=std_logic lab=rb}
C {lab_pin.sym} -20 1320 0 0 {name=l143 sig_type=std_logic lab=both}
C {lab_pin.sym} 20 1350 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1320 0 1 {name=l145 sig_type=std_logic lab=vdd}
T {NOR with enb holds reset while disabled} 40 1365 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 1320 0 0 {name=Nrj model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 440 1290 0 0 {name=l148 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 400 1320 0 0 {name=l149 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 1350 0 0 {name=l150 sig_type=std_logic lab=rb}
C {lab_pin.sym} 440 1320 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 1320 0 0 {name=Nrk model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 860 1290 0 0 {name=l153 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 820 1320 0 0 {name=l154 sig_type=std_logic lab=both}
C {lab_pin.sym} 860 1350 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1320 0 1 {name=l156 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1260 1320 0 0 {name=Nrl model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 1290 0 0 {name=l158 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1240 1320 0 0 {name=l159 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1280 1350 0 0 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1320 0 1 {name=l161 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 0 1540 0 0 {name=Nrm model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 1510 0 0 {name=l163 sig_type=std_logic lab=rst}
C {lab_pin.sym} -20 1540 0 0 {name=l164 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 1570 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1540 0 1 {name=l166 sig_type=std_logic lab=vss}
T {one fin into eight gates keeps the reset pulse above 30 ps at ff} 40 1585 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 1540 0 0 {name=Nrn model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 440 1510 0 0 {name=l169 sig_type=std_logic lab=rst}
C {lab_pin.sym} 400 1540 0 0 {name=l170 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 440 1570 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1540 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 1540 0 0 {name=Nea model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 860 1510 0 0 {name=l174 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 1540 0 0 {name=l175 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 1570 0 0 {name=l176 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1540 0 1 {name=l177 sig_type=std_logic lab=vss}
T {enable inverter} 880 1585 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 1540 0 0 {name=Neb model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 1510 0 0 {name=l180 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1240 1540 0 0 {name=l181 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280 1570 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1540 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 1760 0 0 {name=Nwa model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 20 1730 0 0 {name=l185 sig_type=std_logic lab=rw1}
C {lab_pin.sym} -20 1760 0 0 {name=l186 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 1790 0 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l188 sig_type=std_logic lab=vss}
T {ref delayed by the reset loop plus about 50 ps, slvt because it tracks the loop over the corners better than long rvt} 40 1805 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 1760 0 0 {name=Nwb model=pmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 440 1730 0 0 {name=l191 sig_type=std_logic lab=rw1}
C {lab_pin.sym} 400 1760 0 0 {name=l192 sig_type=std_logic lab=ref}
C {lab_pin.sym} 440 1790 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1760 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 1760 0 0 {name=Nwbx model=nmos_rvt nfin=20 l=21n}
C {lab_pin.sym} 860 1730 0 0 {name=l196 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1760 0 0 {name=l197 sig_type=std_logic lab=rw1}
C {lab_pin.sym} 860 1790 0 0 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1760 0 1 {name=l199 sig_type=std_logic lab=vss}
T {gate load, sets the window} 880 1805 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 1760 0 0 {name=Nwby model=pmos_rvt nfin=20 l=21n}
C {lab_pin.sym} 1280 1730 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1760 0 0 {name=l203 sig_type=std_logic lab=rw1}
C {lab_pin.sym} 1280 1790 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1760 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 1980 0 0 {name=Nwc model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 20 1950 0 0 {name=l207 sig_type=std_logic lab=rw2}
C {lab_pin.sym} -20 1980 0 0 {name=l208 sig_type=std_logic lab=rw1}
C {lab_pin.sym} 20 2010 0 0 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1980 0 1 {name=l210 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 420 1980 0 0 {name=Nwd model=pmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 440 1950 0 0 {name=l212 sig_type=std_logic lab=rw2}
C {lab_pin.sym} 400 1980 0 0 {name=l213 sig_type=std_logic lab=rw1}
C {lab_pin.sym} 440 2010 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1980 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 1980 0 0 {name=Nwdx model=nmos_rvt nfin=20 l=21n}
C {lab_pin.sym} 860 1950 0 0 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1980 0 0 {name=l218 sig_type=std_logic lab=rw2}
C {lab_pin.sym} 860 2010 0 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1980 0 1 {name=l220 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1260 1980 0 0 {name=Nwdy model=pmos_rvt nfin=20 l=21n}
C {lab_pin.sym} 1280 1950 0 0 {name=l222 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1980 0 0 {name=l223 sig_type=std_logic lab=rw2}
C {lab_pin.sym} 1280 2010 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1980 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 2200 0 0 {name=Nwe model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 20 2170 0 0 {name=l227 sig_type=std_logic lab=rw3}
C {lab_pin.sym} -20 2200 0 0 {name=l228 sig_type=std_logic lab=rw2}
C {lab_pin.sym} 20 2230 0 0 {name=l229 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l230 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 420 2200 0 0 {name=Nwf model=pmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 440 2170 0 0 {name=l232 sig_type=std_logic lab=rw3}
C {lab_pin.sym} 400 2200 0 0 {name=l233 sig_type=std_logic lab=rw2}
C {lab_pin.sym} 440 2230 0 0 {name=l234 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2200 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 2200 0 0 {name=Nwfx model=nmos_rvt nfin=20 l=21n}
C {lab_pin.sym} 860 2170 0 0 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2200 0 0 {name=l238 sig_type=std_logic lab=rw3}
C {lab_pin.sym} 860 2230 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2200 0 1 {name=l240 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1260 2200 0 0 {name=Nwfy model=pmos_rvt nfin=20 l=21n}
C {lab_pin.sym} 1280 2170 0 0 {name=l242 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 2200 0 0 {name=l243 sig_type=std_logic lab=rw3}
C {lab_pin.sym} 1280 2230 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2200 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 2420 0 0 {name=Nwg model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 20 2390 0 0 {name=l247 sig_type=std_logic lab=rw4}
C {lab_pin.sym} -20 2420 0 0 {name=l248 sig_type=std_logic lab=rw3}
C {lab_pin.sym} 20 2450 0 0 {name=l249 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2420 0 1 {name=l250 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 420 2420 0 0 {name=Nwh model=pmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 440 2390 0 0 {name=l252 sig_type=std_logic lab=rw4}
C {lab_pin.sym} 400 2420 0 0 {name=l253 sig_type=std_logic lab=rw3}
C {lab_pin.sym} 440 2450 0 0 {name=l254 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2420 0 1 {name=l255 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 2420 0 0 {name=Nwhx model=nmos_rvt nfin=20 l=21n}
C {lab_pin.sym} 860 2390 0 0 {name=l257 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2420 0 0 {name=l258 sig_type=std_logic lab=rw4}
C {lab_pin.sym} 860 2450 0 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2420 0 1 {name=l260 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1260 2420 0 0 {name=Nwhy model=pmos_rvt nfin=20 l=21n}
C {lab_pin.sym} 1280 2390 0 0 {name=l262 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 2420 0 0 {name=l263 sig_type=std_logic lab=rw4}
C {lab_pin.sym} 1280 2450 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2420 0 1 {name=l265 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 2640 0 0 {name=Nwi model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 20 2610 0 0 {name=l267 sig_type=std_logic lab=rw5}
C {lab_pin.sym} -20 2640 0 0 {name=l268 sig_type=std_logic lab=rw4}
C {lab_pin.sym} 20 2670 0 0 {name=l269 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2640 0 1 {name=l270 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 420 2640 0 0 {name=Nwj model=pmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 440 2610 0 0 {name=l272 sig_type=std_logic lab=rw5}
C {lab_pin.sym} 400 2640 0 0 {name=l273 sig_type=std_logic lab=rw4}
C {lab_pin.sym} 440 2670 0 0 {name=l274 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2640 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 2640 0 0 {name=Nwjx model=nmos_rvt nfin=20 l=21n}
C {lab_pin.sym} 860 2610 0 0 {name=l277 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2640 0 0 {name=l278 sig_type=std_logic lab=rw5}
C {lab_pin.sym} 860 2670 0 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2640 0 1 {name=l280 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1260 2640 0 0 {name=Nwjy model=pmos_rvt nfin=20 l=21n}
C {lab_pin.sym} 1280 2610 0 0 {name=l282 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 2640 0 0 {name=l283 sig_type=std_logic lab=rw5}
C {lab_pin.sym} 1280 2670 0 0 {name=l284 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2640 0 1 {name=l285 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 2860 0 0 {name=Nwk model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 20 2830 0 0 {name=l287 sig_type=std_logic lab=refd}
C {lab_pin.sym} -20 2860 0 0 {name=l288 sig_type=std_logic lab=rw5}
C {lab_pin.sym} 20 2890 0 0 {name=l289 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2860 0 1 {name=l290 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 420 2860 0 0 {name=Nwl model=pmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 440 2830 0 0 {name=l292 sig_type=std_logic lab=refd}
C {lab_pin.sym} 400 2860 0 0 {name=l293 sig_type=std_logic lab=rw5}
C {lab_pin.sym} 440 2890 0 0 {name=l294 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2860 0 1 {name=l295 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 2860 0 0 {name=Nva model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 860 2830 0 0 {name=l297 sig_type=std_logic lab=dw1}
C {lab_pin.sym} 820 2860 0 0 {name=l298 sig_type=std_logic lab=div}
C {lab_pin.sym} 860 2890 0 0 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2860 0 1 {name=l300 sig_type=std_logic lab=vss}
T {div delayed by the same amount} 880 2905 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 2860 0 0 {name=Nvb model=pmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 1280 2830 0 0 {name=l303 sig_type=std_logic lab=dw1}
C {lab_pin.sym} 1240 2860 0 0 {name=l304 sig_type=std_logic lab=div}
C {lab_pin.sym} 1280 2890 0 0 {name=l305 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2860 0 1 {name=l306 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 3080 0 0 {name=Nvbx model=nmos_rvt nfin=20 l=21n}
C {lab_pin.sym} 20 3050 0 0 {name=l308 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 3080 0 0 {name=l309 sig_type=std_logic lab=dw1}
C {lab_pin.sym} 20 3110 0 0 {name=l310 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3080 0 1 {name=l311 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 420 3080 0 0 {name=Nvby model=pmos_rvt nfin=20 l=21n}
C {lab_pin.sym} 440 3050 0 0 {name=l313 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 3080 0 0 {name=l314 sig_type=std_logic lab=dw1}
C {lab_pin.sym} 440 3110 0 0 {name=l315 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 3080 0 1 {name=l316 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 3080 0 0 {name=Nvc model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 860 3050 0 0 {name=l318 sig_type=std_logic lab=dw2}
C {lab_pin.sym} 820 3080 0 0 {name=l319 sig_type=std_logic lab=dw1}
C {lab_pin.sym} 860 3110 0 0 {name=l320 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 3080 0 1 {name=l321 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1260 3080 0 0 {name=Nvd model=pmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 1280 3050 0 0 {name=l323 sig_type=std_logic lab=dw2}
C {lab_pin.sym} 1240 3080 0 0 {name=l324 sig_type=std_logic lab=dw1}
C {lab_pin.sym} 1280 3110 0 0 {name=l325 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 3080 0 1 {name=l326 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 3300 0 0 {name=Nvdx model=nmos_rvt nfin=20 l=21n}
C {lab_pin.sym} 20 3270 0 0 {name=l328 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 3300 0 0 {name=l329 sig_type=std_logic lab=dw2}
C {lab_pin.sym} 20 3330 0 0 {name=l330 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3300 0 1 {name=l331 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 420 3300 0 0 {name=Nvdy model=pmos_rvt nfin=20 l=21n}
C {lab_pin.sym} 440 3270 0 0 {name=l333 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 3300 0 0 {name=l334 sig_type=std_logic lab=dw2}
C {lab_pin.sym} 440 3330 0 0 {name=l335 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 3300 0 1 {name=l336 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 3300 0 0 {name=Nve model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 860 3270 0 0 {name=l338 sig_type=std_logic lab=dw3}
C {lab_pin.sym} 820 3300 0 0 {name=l339 sig_type=std_logic lab=dw2}
C {lab_pin.sym} 860 3330 0 0 {name=l340 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 3300 0 1 {name=l341 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1260 3300 0 0 {name=Nvf model=pmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 1280 3270 0 0 {name=l343 sig_type=std_logic lab=dw3}
C {lab_pin.sym} 1240 3300 0 0 {name=l344 sig_type=std_logic lab=dw2}
C {lab_pin.sym} 1280 3330 0 0 {name=l345 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 3300 0 1 {name=l346 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 3520 0 0 {name=Nvfx model=nmos_rvt nfin=20 l=21n}
C {lab_pin.sym} 20 3490 0 0 {name=l348 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 3520 0 0 {name=l349 sig_type=std_logic lab=dw3}
C {lab_pin.sym} 20 3550 0 0 {name=l350 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3520 0 1 {name=l351 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 420 3520 0 0 {name=Nvfy model=pmos_rvt nfin=20 l=21n}
C {lab_pin.sym} 440 3490 0 0 {name=l353 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 3520 0 0 {name=l354 sig_type=std_logic lab=dw3}
C {lab_pin.sym} 440 3550 0 0 {name=l355 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 3520 0 1 {name=l356 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 3520 0 0 {name=Nvg model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 860 3490 0 0 {name=l358 sig_type=std_logic lab=dw4}
C {lab_pin.sym} 820 3520 0 0 {name=l359 sig_type=std_logic lab=dw3}
C {lab_pin.sym} 860 3550 0 0 {name=l360 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 3520 0 1 {name=l361 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1260 3520 0 0 {name=Nvh model=pmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 1280 3490 0 0 {name=l363 sig_type=std_logic lab=dw4}
C {lab_pin.sym} 1240 3520 0 0 {name=l364 sig_type=std_logic lab=dw3}
C {lab_pin.sym} 1280 3550 0 0 {name=l365 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 3520 0 1 {name=l366 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 3740 0 0 {name=Nvhx model=nmos_rvt nfin=20 l=21n}
C {lab_pin.sym} 20 3710 0 0 {name=l368 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 3740 0 0 {name=l369 sig_type=std_logic lab=dw4}
C {lab_pin.sym} 20 3770 0 0 {name=l370 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3740 0 1 {name=l371 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 420 3740 0 0 {name=Nvhy model=pmos_rvt nfin=20 l=21n}
C {lab_pin.sym} 440 3710 0 0 {name=l373 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 3740 0 0 {name=l374 sig_type=std_logic lab=dw4}
C {lab_pin.sym} 440 3770 0 0 {name=l375 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 3740 0 1 {name=l376 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 3740 0 0 {name=Nvi model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 860 3710 0 0 {name=l378 sig_type=std_logic lab=dw5}
C {lab_pin.sym} 820 3740 0 0 {name=l379 sig_type=std_logic lab=dw4}
C {lab_pin.sym} 860 3770 0 0 {name=l380 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 3740 0 1 {name=l381 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1260 3740 0 0 {name=Nvj model=pmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 1280 3710 0 0 {name=l383 sig_type=std_logic lab=dw5}
C {lab_pin.sym} 1240 3740 0 0 {name=l384 sig_type=std_logic lab=dw4}
C {lab_pin.sym} 1280 3770 0 0 {name=l385 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 3740 0 1 {name=l386 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 3960 0 0 {name=Nvjx model=nmos_rvt nfin=20 l=21n}
C {lab_pin.sym} 20 3930 0 0 {name=l388 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 3960 0 0 {name=l389 sig_type=std_logic lab=dw5}
C {lab_pin.sym} 20 3990 0 0 {name=l390 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3960 0 1 {name=l391 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 420 3960 0 0 {name=Nvjy model=pmos_rvt nfin=20 l=21n}
C {lab_pin.sym} 440 3930 0 0 {name=l393 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 3960 0 0 {name=l394 sig_type=std_logic lab=dw5}
C {lab_pin.sym} 440 3990 0 0 {name=l395 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 3960 0 1 {name=l396 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 3960 0 0 {name=Nvk model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 860 3930 0 0 {name=l398 sig_type=std_logic lab=divd}
C {lab_pin.sym} 820 3960 0 0 {name=l399 sig_type=std_logic lab=dw5}
C {lab_pin.sym} 860 3990 0 0 {name=l400 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 3960 0 1 {name=l401 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1260 3960 0 0 {name=Nvl model=pmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 1280 3930 0 0 {name=l403 sig_type=std_logic lab=divd}
C {lab_pin.sym} 1240 3960 0 0 {name=l404 sig_type=std_logic lab=dw5}
C {lab_pin.sym} 1280 3990 0 0 {name=l405 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 3960 0 1 {name=l406 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 0 4180 0 0 {name=Nsa model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 4150 0 0 {name=l408 sig_type=std_logic lab=sa1}
C {lab_pin.sym} -20 4180 0 0 {name=l409 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 4210 0 0 {name=l410 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4180 0 1 {name=l411 sig_type=std_logic lab=vdd}
T {samples up on the delayed ref edge} 40 4225 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 4180 0 0 {name=Nsb model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 440 4150 0 0 {name=l414 sig_type=std_logic lab=su1}
C {lab_pin.sym} 400 4180 0 0 {name=l415 sig_type=std_logic lab=refd}
C {lab_pin.sym} 440 4210 0 0 {name=l416 sig_type=std_logic lab=sa1}
C {lab_pin.sym} 440 4180 0 1 {name=l417 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 4180 0 0 {name=Nsc model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 860 4150 0 0 {name=l419 sig_type=std_logic lab=su1}
C {lab_pin.sym} 820 4180 0 0 {name=l420 sig_type=std_logic lab=up}
C {lab_pin.sym} 860 4210 0 0 {name=l421 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 4180 0 1 {name=l422 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1260 4180 0 0 {name=Nsd model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 4150 0 0 {name=l424 sig_type=std_logic lab=su2}
C {lab_pin.sym} 1240 4180 0 0 {name=l425 sig_type=std_logic lab=refd}
C {lab_pin.sym} 1280 4210 0 0 {name=l426 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 4180 0 1 {name=l427 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 4400 0 0 {name=Nse model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 4370 0 0 {name=l429 sig_type=std_logic lab=su2}
C {lab_pin.sym} -20 4400 0 0 {name=l430 sig_type=std_logic lab=su1}
C {lab_pin.sym} 20 4430 0 0 {name=l431 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 20 4400 0 1 {name=l432 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 420 4400 0 0 {name=Nsf model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 440 4370 0 0 {name=l434 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 400 4400 0 0 {name=l435 sig_type=std_logic lab=refd}
C {lab_pin.sym} 440 4430 0 0 {name=l436 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 4400 0 1 {name=l437 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 840 4400 0 0 {name=Nsg model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 860 4370 0 0 {name=l439 sig_type=std_logic lab=su3}
C {lab_pin.sym} 820 4400 0 0 {name=l440 sig_type=std_logic lab=su2}
C {lab_pin.sym} 860 4430 0 0 {name=l441 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 4400 0 1 {name=l442 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1260 4400 0 0 {name=Nsh model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 4370 0 0 {name=l444 sig_type=std_logic lab=su3}
C {lab_pin.sym} 1240 4400 0 0 {name=l445 sig_type=std_logic lab=refd}
C {lab_pin.sym} 1280 4430 0 0 {name=l446 sig_type=std_logic lab=sa3}
C {lab_pin.sym} 1280 4400 0 1 {name=l447 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 0 4620 0 0 {name=Nsi model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 4590 0 0 {name=l449 sig_type=std_logic lab=sa3}
C {lab_pin.sym} -20 4620 0 0 {name=l450 sig_type=std_logic lab=su2}
C {lab_pin.sym} 20 4650 0 0 {name=l451 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4620 0 1 {name=l452 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 420 4620 0 0 {name=Nsj model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 440 4590 0 0 {name=l454 sig_type=std_logic lab=suq}
C {lab_pin.sym} 400 4620 0 0 {name=l455 sig_type=std_logic lab=su3}
C {lab_pin.sym} 440 4650 0 0 {name=l456 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 4620 0 1 {name=l457 sig_type=std_logic lab=vss}
T {weak keeper on the sample} 460 4665 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 840 4620 0 0 {name=Nsk model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 860 4590 0 0 {name=l460 sig_type=std_logic lab=suq}
C {lab_pin.sym} 820 4620 0 0 {name=l461 sig_type=std_logic lab=su3}
C {lab_pin.sym} 860 4650 0 0 {name=l462 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 4620 0 1 {name=l463 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1260 4620 0 0 {name=Nsl model=nmos_rvt nfin=1 l=63n}
C {lab_pin.sym} 1280 4590 0 0 {name=l465 sig_type=std_logic lab=su3}
C {lab_pin.sym} 1240 4620 0 0 {name=l466 sig_type=std_logic lab=suq}
C {lab_pin.sym} 1280 4650 0 0 {name=l467 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 4620 0 1 {name=l468 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 0 4840 0 0 {name=Nsm model=pmos_rvt nfin=1 l=63n}
C {lab_pin.sym} 20 4810 0 0 {name=l470 sig_type=std_logic lab=su3}
C {lab_pin.sym} -20 4840 0 0 {name=l471 sig_type=std_logic lab=suq}
C {lab_pin.sym} 20 4870 0 0 {name=l472 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4840 0 1 {name=l473 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 420 4840 0 0 {name=Nta model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 440 4810 0 0 {name=l475 sig_type=std_logic lab=ta1}
C {lab_pin.sym} 400 4840 0 0 {name=l476 sig_type=std_logic lab=dn}
C {lab_pin.sym} 440 4870 0 0 {name=l477 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 4840 0 1 {name=l478 sig_type=std_logic lab=vdd}
T {samples dn on the delayed div edge} 460 4885 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 840 4840 0 0 {name=Ntb model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 860 4810 0 0 {name=l481 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 820 4840 0 0 {name=l482 sig_type=std_logic lab=divd}
C {lab_pin.sym} 860 4870 0 0 {name=l483 sig_type=std_logic lab=ta1}
C {lab_pin.sym} 860 4840 0 1 {name=l484 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1260 4840 0 0 {name=Ntc model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 4810 0 0 {name=l486 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 1240 4840 0 0 {name=l487 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1280 4870 0 0 {name=l488 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 4840 0 1 {name=l489 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 0 5060 0 0 {name=Ntd model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 5030 0 0 {name=l491 sig_type=std_logic lab=sd2}
C {lab_pin.sym} -20 5060 0 0 {name=l492 sig_type=std_logic lab=divd}
C {lab_pin.sym} 20 5090 0 0 {name=l493 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 5060 0 1 {name=l494 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 420 5060 0 0 {name=Nte model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 440 5030 0 0 {name=l496 sig_type=std_logic lab=sd2}
C {lab_pin.sym} 400 5060 0 0 {name=l497 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 440 5090 0 0 {name=l498 sig_type=std_logic lab=ta2}
C {lab_pin.sym} 440 5060 0 1 {name=l499 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 840 5060 0 0 {name=Ntf model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 860 5030 0 0 {name=l501 sig_type=std_logic lab=ta2}
C {lab_pin.sym} 820 5060 0 0 {name=l502 sig_type=std_logic lab=divd}
C {lab_pin.sym} 860 5090 0 0 {name=l503 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 5060 0 1 {name=l504 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1260 5060 0 0 {name=Ntg model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 5030 0 0 {name=l506 sig_type=std_logic lab=sd3}
C {lab_pin.sym} 1240 5060 0 0 {name=l507 sig_type=std_logic lab=sd2}
C {lab_pin.sym} 1280 5090 0 0 {name=l508 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 5060 0 1 {name=l509 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 5280 0 0 {name=Nth model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 5250 0 0 {name=l511 sig_type=std_logic lab=sd3}
C {lab_pin.sym} -20 5280 0 0 {name=l512 sig_type=std_logic lab=divd}
C {lab_pin.sym} 20 5310 0 0 {name=l513 sig_type=std_logic lab=ta3}
C {lab_pin.sym} 20 5280 0 1 {name=l514 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 420 5280 0 0 {name=Nti model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 440 5250 0 0 {name=l516 sig_type=std_logic lab=ta3}
C {lab_pin.sym} 400 5280 0 0 {name=l517 sig_type=std_logic lab=sd2}
C {lab_pin.sym} 440 5310 0 0 {name=l518 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 5280 0 1 {name=l519 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 840 5280 0 0 {name=Ntj model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 860 5250 0 0 {name=l521 sig_type=std_logic lab=sdq}
C {lab_pin.sym} 820 5280 0 0 {name=l522 sig_type=std_logic lab=sd3}
C {lab_pin.sym} 860 5310 0 0 {name=l523 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 5280 0 1 {name=l524 sig_type=std_logic lab=vss}
T {weak keeper on the sample} 880 5325 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 5280 0 0 {name=Ntk model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 5250 0 0 {name=l527 sig_type=std_logic lab=sdq}
C {lab_pin.sym} 1240 5280 0 0 {name=l528 sig_type=std_logic lab=sd3}
C {lab_pin.sym} 1280 5310 0 0 {name=l529 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 5280 0 1 {name=l530 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 5500 0 0 {name=Ntl model=nmos_rvt nfin=1 l=63n}
C {lab_pin.sym} 20 5470 0 0 {name=l532 sig_type=std_logic lab=sd3}
C {lab_pin.sym} -20 5500 0 0 {name=l533 sig_type=std_logic lab=sdq}
C {lab_pin.sym} 20 5530 0 0 {name=l534 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 5500 0 1 {name=l535 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 420 5500 0 0 {name=Ntm model=pmos_rvt nfin=1 l=63n}
C {lab_pin.sym} 440 5470 0 0 {name=l537 sig_type=std_logic lab=sd3}
C {lab_pin.sym} 400 5500 0 0 {name=l538 sig_type=std_logic lab=sdq}
C {lab_pin.sym} 440 5530 0 0 {name=l539 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 5500 0 1 {name=l540 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 840 5500 0 0 {name=Nxa model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 860 5470 0 0 {name=l542 sig_type=std_logic lab=sy}
C {lab_pin.sym} 820 5500 0 0 {name=l543 sig_type=std_logic lab=su3}
C {lab_pin.sym} 860 5530 0 0 {name=l544 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 5500 0 1 {name=l545 sig_type=std_logic lab=vdd}
T {AOI gate, slip = (up sample or dn sample) and en} 880 5545 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 5500 0 0 {name=Nxb model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 5470 0 0 {name=l548 sig_type=std_logic lab=sy}
C {lab_pin.sym} 1240 5500 0 0 {name=l549 sig_type=std_logic lab=sd3}
C {lab_pin.sym} 1280 5530 0 0 {name=l550 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 5500 0 1 {name=l551 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 0 5720 0 0 {name=Nxc model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 5690 0 0 {name=l553 sig_type=std_logic lab=slip}
C {lab_pin.sym} -20 5720 0 0 {name=l554 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 5750 0 0 {name=l555 sig_type=std_logic lab=sy}
C {lab_pin.sym} 20 5720 0 1 {name=l556 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 420 5720 0 0 {name=Nxd model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 440 5690 0 0 {name=l558 sig_type=std_logic lab=slip}
C {lab_pin.sym} 400 5720 0 0 {name=l559 sig_type=std_logic lab=su3}
C {lab_pin.sym} 440 5750 0 0 {name=l560 sig_type=std_logic lab=sx}
C {lab_pin.sym} 440 5720 0 1 {name=l561 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 840 5720 0 0 {name=Nxe model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 860 5690 0 0 {name=l563 sig_type=std_logic lab=sx}
C {lab_pin.sym} 820 5720 0 0 {name=l564 sig_type=std_logic lab=sd3}
C {lab_pin.sym} 860 5750 0 0 {name=l565 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 5720 0 1 {name=l566 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1260 5720 0 0 {name=Nxf model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 5690 0 0 {name=l568 sig_type=std_logic lab=slip}
C {lab_pin.sym} 1240 5720 0 0 {name=l569 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1280 5750 0 0 {name=l570 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 5720 0 1 {name=l571 sig_type=std_logic lab=vss}
C {wire.sym} 0 5990 0 0 {name=CW1}
C {lab_pin.sym} 0 5980 0 0 {name=lw0 sig_type=std_logic lab=both}
C {wire.sym} 150 5990 0 0 {name=CW2}
C {lab_pin.sym} 150 5980 0 0 {name=lw1 sig_type=std_logic lab=da}
C {wire.sym} 300 5990 0 0 {name=CW3}
C {lab_pin.sym} 300 5980 0 0 {name=lw2 sig_type=std_logic lab=div}
C {wire.sym} 450 5990 0 0 {name=CW4}
C {lab_pin.sym} 450 5980 0 0 {name=lw3 sig_type=std_logic lab=divd}
C {wire.sym} 600 5990 0 0 {name=CW5}
C {lab_pin.sym} 600 5980 0 0 {name=lw4 sig_type=std_logic lab=dn}
C {wire.sym} 750 5990 0 0 {name=CW6}
C {lab_pin.sym} 750 5980 0 0 {name=lw5 sig_type=std_logic lab=dnb}
C {wire.sym} 900 5990 0 0 {name=CW7}
C {lab_pin.sym} 900 5980 0 0 {name=lw6 sig_type=std_logic lab=dw1}
C {wire.sym} 1050 5990 0 0 {name=CW8}
C {lab_pin.sym} 1050 5980 0 0 {name=lw7 sig_type=std_logic lab=dw2}
C {wire.sym} 0 6050 0 0 {name=CW9}
C {lab_pin.sym} 0 6040 0 0 {name=lw8 sig_type=std_logic lab=dw3}
C {wire.sym} 150 6050 0 0 {name=CW10}
C {lab_pin.sym} 150 6040 0 0 {name=lw9 sig_type=std_logic lab=dw4}
C {wire.sym} 300 6050 0 0 {name=CW11}
C {lab_pin.sym} 300 6040 0 0 {name=lw10 sig_type=std_logic lab=dw5}
C {wire.sym} 450 6050 0 0 {name=CW12}
C {lab_pin.sym} 450 6040 0 0 {name=lw11 sig_type=std_logic lab=dx}
C {wire.sym} 600 6050 0 0 {name=CW13}
C {lab_pin.sym} 600 6040 0 0 {name=lw12 sig_type=std_logic lab=dy}
C {wire.sym} 750 6050 0 0 {name=CW14}
C {lab_pin.sym} 750 6040 0 0 {name=lw13 sig_type=std_logic lab=en}
C {wire.sym} 900 6050 0 0 {name=CW15}
C {lab_pin.sym} 900 6040 0 0 {name=lw14 sig_type=std_logic lab=enb}
C {wire.sym} 1050 6050 0 0 {name=CW16}
C {lab_pin.sym} 1050 6040 0 0 {name=lw15 sig_type=std_logic lab=ra}
C {wire.sym} 0 6110 0 0 {name=CW17}
C {lab_pin.sym} 0 6100 0 0 {name=lw16 sig_type=std_logic lab=rb}
C {wire.sym} 150 6110 0 0 {name=CW18}
C {lab_pin.sym} 150 6100 0 0 {name=lw17 sig_type=std_logic lab=ref}
C {wire.sym} 300 6110 0 0 {name=CW19}
C {lab_pin.sym} 300 6100 0 0 {name=lw18 sig_type=std_logic lab=refd}
C {wire.sym} 450 6110 0 0 {name=CW20}
C {lab_pin.sym} 450 6100 0 0 {name=lw19 sig_type=std_logic lab=rst}
C {wire.sym} 600 6110 0 0 {name=CW21}
C {lab_pin.sym} 600 6100 0 0 {name=lw20 sig_type=std_logic lab=rstb}
C {wire.sym} 750 6110 0 0 {name=CW22}
C {lab_pin.sym} 750 6100 0 0 {name=lw21 sig_type=std_logic lab=rw1}
C {wire.sym} 900 6110 0 0 {name=CW23}
C {lab_pin.sym} 900 6100 0 0 {name=lw22 sig_type=std_logic lab=rw2}
C {wire.sym} 1050 6110 0 0 {name=CW24}
C {lab_pin.sym} 1050 6100 0 0 {name=lw23 sig_type=std_logic lab=rw3}
C {wire.sym} 0 6170 0 0 {name=CW25}
C {lab_pin.sym} 0 6160 0 0 {name=lw24 sig_type=std_logic lab=rw4}
C {wire.sym} 150 6170 0 0 {name=CW26}
C {lab_pin.sym} 150 6160 0 0 {name=lw25 sig_type=std_logic lab=rw5}
C {wire.sym} 300 6170 0 0 {name=CW27}
C {lab_pin.sym} 300 6160 0 0 {name=lw26 sig_type=std_logic lab=sa1}
C {wire.sym} 450 6170 0 0 {name=CW28}
C {lab_pin.sym} 450 6160 0 0 {name=lw27 sig_type=std_logic lab=sa2}
C {wire.sym} 600 6170 0 0 {name=CW29}
C {lab_pin.sym} 600 6160 0 0 {name=lw28 sig_type=std_logic lab=sa3}
C {wire.sym} 750 6170 0 0 {name=CW30}
C {lab_pin.sym} 750 6160 0 0 {name=lw29 sig_type=std_logic lab=sd1}
C {wire.sym} 900 6170 0 0 {name=CW31}
C {lab_pin.sym} 900 6160 0 0 {name=lw30 sig_type=std_logic lab=sd2}
C {wire.sym} 1050 6170 0 0 {name=CW32}
C {lab_pin.sym} 1050 6160 0 0 {name=lw31 sig_type=std_logic lab=sd3}
C {wire.sym} 0 6230 0 0 {name=CW33}
C {lab_pin.sym} 0 6220 0 0 {name=lw32 sig_type=std_logic lab=sdq}
C {wire.sym} 150 6230 0 0 {name=CW34}
C {lab_pin.sym} 150 6220 0 0 {name=lw33 sig_type=std_logic lab=slip}
C {wire.sym} 300 6230 0 0 {name=CW35}
C {lab_pin.sym} 300 6220 0 0 {name=lw34 sig_type=std_logic lab=su1}
C {wire.sym} 450 6230 0 0 {name=CW36}
C {lab_pin.sym} 450 6220 0 0 {name=lw35 sig_type=std_logic lab=su2}
C {wire.sym} 600 6230 0 0 {name=CW37}
C {lab_pin.sym} 600 6220 0 0 {name=lw36 sig_type=std_logic lab=su3}
C {wire.sym} 750 6230 0 0 {name=CW38}
C {lab_pin.sym} 750 6220 0 0 {name=lw37 sig_type=std_logic lab=suq}
C {wire.sym} 900 6230 0 0 {name=CW39}
C {lab_pin.sym} 900 6220 0 0 {name=lw38 sig_type=std_logic lab=sx}
C {wire.sym} 1050 6230 0 0 {name=CW40}
C {lab_pin.sym} 1050 6220 0 0 {name=lw39 sig_type=std_logic lab=sy}
C {wire.sym} 0 6290 0 0 {name=CW41}
C {lab_pin.sym} 0 6280 0 0 {name=lw40 sig_type=std_logic lab=ta1}
C {wire.sym} 150 6290 0 0 {name=CW42}
C {lab_pin.sym} 150 6280 0 0 {name=lw41 sig_type=std_logic lab=ta2}
C {wire.sym} 300 6290 0 0 {name=CW43}
C {lab_pin.sym} 300 6280 0 0 {name=lw42 sig_type=std_logic lab=ta3}
C {wire.sym} 450 6290 0 0 {name=CW44}
C {lab_pin.sym} 450 6280 0 0 {name=lw43 sig_type=std_logic lab=ua}
C {wire.sym} 600 6290 0 0 {name=CW45}
C {lab_pin.sym} 600 6280 0 0 {name=lw44 sig_type=std_logic lab=up}
C {wire.sym} 750 6290 0 0 {name=CW46}
C {lab_pin.sym} 750 6280 0 0 {name=lw45 sig_type=std_logic lab=upb}
C {wire.sym} 900 6290 0 0 {name=CW47}
C {lab_pin.sym} 900 6280 0 0 {name=lw46 sig_type=std_logic lab=ux}
C {wire.sym} 1050 6290 0 0 {name=CW48}
C {lab_pin.sym} 1050 6280 0 0 {name=lw47 sig_type=std_logic lab=uy}
T {============================================================
pfd.sch : tri-state phase-frequency detector with slip flag
============================================================} -400 -160 0 0 0.4 0.4 {}
