v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p2 lab=up}
C {ipin.sym} -400 120 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 160 0 0 {name=p4 lab=en}
C {ipin.sym} -400 200 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 240 0 0 {name=p6 lab=out}
C {asap7_nfet.sym} 0 0 0 0 {name=Nia model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 -30 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l17 sig_type=std_logic lab=vss}
T {enable inverter} 40 45 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 0 0 0 {name=Nib model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 440 -30 0 0 {name=l20 sig_type=std_logic lab=enb}
C {lab_pin.sym} 400 0 0 0 {name=l21 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 30 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 840 0 0 0 {name=Nua model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 860 -30 0 0 {name=l25 sig_type=std_logic lab=ua}
C {lab_pin.sym} 820 0 0 0 {name=l26 sig_type=std_logic lab=up}
C {lab_pin.sym} 860 30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {NAND of up and en} 880 45 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 0 0 0 {name=Nub model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1280 -30 0 0 {name=l31 sig_type=std_logic lab=ua}
C {lab_pin.sym} 1240 0 0 0 {name=l32 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280 30 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 220 0 0 {name=Nuc model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 20 190 0 0 {name=l36 sig_type=std_logic lab=ua}
C {lab_pin.sym} -20 220 0 0 {name=l37 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 250 0 0 {name=l38 sig_type=std_logic lab=uz}
C {lab_pin.sym} 20 220 0 1 {name=l39 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 420 220 0 0 {name=Nud model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 440 190 0 0 {name=l41 sig_type=std_logic lab=uz}
C {lab_pin.sym} 400 220 0 0 {name=l42 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 250 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 220 0 1 {name=l44 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 840 220 0 0 {name=Nda model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 860 190 0 0 {name=l46 sig_type=std_logic lab=da}
C {lab_pin.sym} 820 220 0 0 {name=l47 sig_type=std_logic lab=dn}
C {lab_pin.sym} 860 250 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 220 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {NAND of dn and en} 880 265 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 220 0 0 {name=Ndb model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1280 190 0 0 {name=l52 sig_type=std_logic lab=da}
C {lab_pin.sym} 1240 220 0 0 {name=l53 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280 250 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 220 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 440 0 0 {name=Ndc model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 20 410 0 0 {name=l57 sig_type=std_logic lab=da}
C {lab_pin.sym} -20 440 0 0 {name=l58 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 470 0 0 {name=l59 sig_type=std_logic lab=dz}
C {lab_pin.sym} 20 440 0 1 {name=l60 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 420 440 0 0 {name=Ndd model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 440 410 0 0 {name=l62 sig_type=std_logic lab=dz}
C {lab_pin.sym} 400 440 0 0 {name=l63 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 470 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 440 0 1 {name=l65 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 840 440 0 0 {name=Nue model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 860 410 0 0 {name=l67 sig_type=std_logic lab=ub}
C {lab_pin.sym} 820 440 0 0 {name=l68 sig_type=std_logic lab=ua}
C {lab_pin.sym} 860 470 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 440 0 1 {name=l70 sig_type=std_logic lab=vss}
T {inverter branch} 880 485 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 440 0 0 {name=Nuf model=pmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 1280 410 0 0 {name=l73 sig_type=std_logic lab=ub}
C {lab_pin.sym} 1240 440 0 0 {name=l74 sig_type=std_logic lab=ua}
C {lab_pin.sym} 1280 470 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 440 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 660 0 0 {name=Nug model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 20 630 0 0 {name=l78 sig_type=std_logic lab=uc}
C {lab_pin.sym} -20 660 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 690 0 0 {name=l80 sig_type=std_logic lab=ua}
C {lab_pin.sym} 20 660 0 1 {name=l81 sig_type=std_logic lab=vss}
T {always-on pass gate, matches the inverter delay so both switch gates move together} 40 705 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 660 0 0 {name=Nuh model=pmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 440 630 0 0 {name=l84 sig_type=std_logic lab=uc}
C {lab_pin.sym} 400 660 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 690 0 0 {name=l86 sig_type=std_logic lab=ua}
C {lab_pin.sym} 440 660 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 660 0 0 {name=Nui model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 860 630 0 0 {name=l89 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 820 660 0 0 {name=l90 sig_type=std_logic lab=ub}
C {lab_pin.sym} 860 690 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 660 0 1 {name=l92 sig_type=std_logic lab=vss}
T {skewed 4:2 for a fast fall, so a PMOS switch turns on before its partner turns off} 880 705 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 660 0 0 {name=Nuj model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1280 630 0 0 {name=l95 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1240 660 0 0 {name=l96 sig_type=std_logic lab=ub}
C {lab_pin.sym} 1280 690 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 660 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 880 0 0 {name=Nuk model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 20 850 0 0 {name=l100 sig_type=std_logic lab=pdump}
C {lab_pin.sym} -20 880 0 0 {name=l101 sig_type=std_logic lab=uc}
C {lab_pin.sym} 20 910 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l103 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 420 880 0 0 {name=Nul model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 440 850 0 0 {name=l105 sig_type=std_logic lab=pdump}
C {lab_pin.sym} 400 880 0 0 {name=l106 sig_type=std_logic lab=uc}
C {lab_pin.sym} 440 910 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 880 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 880 0 0 {name=Nde model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 860 850 0 0 {name=l110 sig_type=std_logic lab=db}
C {lab_pin.sym} 820 880 0 0 {name=l111 sig_type=std_logic lab=da}
C {lab_pin.sym} 860 910 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 880 0 1 {name=l113 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1260 880 0 0 {name=Ndf model=pmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 1280 850 0 0 {name=l115 sig_type=std_logic lab=db}
C {lab_pin.sym} 1240 880 0 0 {name=l116 sig_type=std_logic lab=da}
C {lab_pin.sym} 1280 910 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 880 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 1100 0 0 {name=Ndg model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 20 1070 0 0 {name=l120 sig_type=std_logic lab=dc}
C {lab_pin.sym} -20 1100 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1130 0 0 {name=l122 sig_type=std_logic lab=da}
C {lab_pin.sym} 20 1100 0 1 {name=l123 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 420 1100 0 0 {name=Ndh model=pmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 440 1070 0 0 {name=l125 sig_type=std_logic lab=dc}
C {lab_pin.sym} 400 1100 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1130 0 0 {name=l127 sig_type=std_logic lab=da}
C {lab_pin.sym} 440 1100 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 1100 0 0 {name=Ndi model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 860 1070 0 0 {name=l130 sig_type=std_logic lab=ndump}
C {lab_pin.sym} 820 1100 0 0 {name=l131 sig_type=std_logic lab=db}
C {lab_pin.sym} 860 1130 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1100 0 1 {name=l133 sig_type=std_logic lab=vss}
T {skewed 2:4 for a fast rise, so an NMOS switch turns on before its partner turns off} 880 1145 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 1100 0 0 {name=Ndj model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1280 1070 0 0 {name=l136 sig_type=std_logic lab=ndump}
C {lab_pin.sym} 1240 1100 0 0 {name=l137 sig_type=std_logic lab=db}
C {lab_pin.sym} 1280 1130 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1100 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 1320 0 0 {name=Ndk model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 1290 0 0 {name=l141 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -20 1320 0 0 {name=l142 sig_type=std_logic lab=dc}
C {lab_pin.sym} 20 1350 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1320 0 1 {name=l144 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 420 1320 0 0 {name=Ndl model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 440 1290 0 0 {name=l146 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 400 1320 0 0 {name=l147 sig_type=std_logic lab=dc}
C {lab_pin.sym} 440 1350 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1320 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 1320 0 0 {name=Nmd model=nmos_rvt nfin=6 l=42n}
C {lab_pin.sym} 860 1290 0 0 {name=l151 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 1320 0 0 {name=l152 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 1350 0 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1320 0 1 {name=l154 sig_type=std_logic lab=vss}
T {input diode, 10 uA at low density for headroom} 880 1365 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1260 1320 0 0 {name=Nmo model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 1290 0 0 {name=l157 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1240 1320 0 0 {name=l158 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1280 1350 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1320 0 1 {name=l160 sig_type=std_logic lab=vss}
T {shorts the diode when disabled} 1300 1365 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 1540 0 0 {name=Nmp model=nmos_rvt nfin=6 l=42n}
C {lab_pin.sym} 20 1510 0 0 {name=l163 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 1540 0 0 {name=l164 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1570 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1540 0 1 {name=l166 sig_type=std_logic lab=vss}
T {10 uA into the PMOS diode} 40 1585 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 420 1540 0 0 {name=Nms model=nmos_rvt nfin=58 l=42n}
C {lab_pin.sym} 440 1510 0 0 {name=l169 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 400 1540 0 0 {name=l170 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 1570 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1540 0 1 {name=l172 sig_type=std_logic lab=vss}
T {sink, 58 fins for 94 uA at vmid. The ring's 24-fin floor raised the fine gain share, so the current is trimmed to centre the bandwidth between ss with R and C 20% low and ff with R and C 20% high} 460 1585 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 840 1540 0 0 {name=Npd model=pmos_rvt nfin=6 l=42n}
C {lab_pin.sym} 860 1510 0 0 {name=l175 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 820 1540 0 0 {name=l176 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 860 1570 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1540 0 1 {name=l178 sig_type=std_logic lab=vdd}
T {PMOS diode} 880 1585 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 1540 0 0 {name=Npo model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 1510 0 0 {name=l181 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1240 1540 0 0 {name=l182 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280 1570 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1540 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {turns the source off when disabled} 1300 1585 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 1760 0 0 {name=Nps model=pmos_rvt nfin=60 l=42n}
C {lab_pin.sym} 20 1730 0 0 {name=l187 sig_type=std_logic lab=psrc}
C {lab_pin.sym} -20 1760 0 0 {name=l188 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 1790 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1760 0 1 {name=l190 sig_type=std_logic lab=vdd}
T {source, 60 fins for 94 uA at vmid with 0.2 V headroom} 40 1805 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 1760 0 0 {name=Nso model=pmos_slvt nfin=16 l=21n}
C {lab_pin.sym} 440 1730 0 0 {name=l193 sig_type=std_logic lab=out}
C {lab_pin.sym} 400 1760 0 0 {name=l194 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 440 1790 0 0 {name=l195 sig_type=std_logic lab=psrc}
C {lab_pin.sym} 440 1760 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {up switch, slvt because its Vsg is only about 0.3 V} 460 1805 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 840 1760 0 0 {name=Nsd model=pmos_slvt nfin=16 l=21n}
C {lab_pin.sym} 860 1730 0 0 {name=l199 sig_type=std_logic lab=dump}
C {lab_pin.sym} 820 1760 0 0 {name=l200 sig_type=std_logic lab=pdump}
C {lab_pin.sym} 860 1790 0 0 {name=l201 sig_type=std_logic lab=psrc}
C {lab_pin.sym} 860 1760 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1260 1760 0 0 {name=Nto model=nmos_slvt nfin=16 l=21n}
C {lab_pin.sym} 1280 1730 0 0 {name=l204 sig_type=std_logic lab=out}
C {lab_pin.sym} 1240 1760 0 0 {name=l205 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1280 1790 0 0 {name=l206 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 1280 1760 0 1 {name=l207 sig_type=std_logic lab=vss}
T {down switch} 1300 1805 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 1980 0 0 {name=Ntd model=nmos_slvt nfin=16 l=21n}
C {lab_pin.sym} 20 1950 0 0 {name=l210 sig_type=std_logic lab=dump}
C {lab_pin.sym} -20 1980 0 0 {name=l211 sig_type=std_logic lab=ndump}
C {lab_pin.sym} 20 2010 0 0 {name=l212 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 20 1980 0 1 {name=l213 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 420 1980 0 0 {name=Nfa model=nmos_rvt nfin=6 l=42n}
C {lab_pin.sym} 440 1950 0 0 {name=l215 sig_type=std_logic lab=ftail}
C {lab_pin.sym} 400 1980 0 0 {name=l216 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 2010 0 0 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1980 0 1 {name=l218 sig_type=std_logic lab=vss}
T {10 uA tail, off with the diode in standby} 460 2025 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 840 1980 0 0 {name=Nfb model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 860 1950 0 0 {name=l221 sig_type=std_logic lab=fmir}
C {lab_pin.sym} 820 1980 0 0 {name=l222 sig_type=std_logic lab=out}
C {lab_pin.sym} 860 2010 0 0 {name=l223 sig_type=std_logic lab=ftail}
C {lab_pin.sym} 860 1980 0 1 {name=l224 sig_type=std_logic lab=vss}
T {lvt input pair for tail headroom at mid-rail} 880 2025 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1260 1980 0 0 {name=Nfc model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1280 1950 0 0 {name=l227 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1240 1980 0 0 {name=l228 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1280 2010 0 0 {name=l229 sig_type=std_logic lab=ftail}
C {lab_pin.sym} 1280 1980 0 1 {name=l230 sig_type=std_logic lab=vss}
T {unity-gain follower, holds dump at out so the source nodes do not jump when the current is steered} 1300 2025 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 2200 0 0 {name=Nfd model=pmos_rvt nfin=4 l=42n}
C {lab_pin.sym} 20 2170 0 0 {name=l233 sig_type=std_logic lab=fmir}
C {lab_pin.sym} -20 2200 0 0 {name=l234 sig_type=std_logic lab=fmir}
C {lab_pin.sym} 20 2230 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2200 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 420 2200 0 0 {name=Nfe model=pmos_rvt nfin=4 l=42n}
C {lab_pin.sym} 440 2170 0 0 {name=l238 sig_type=std_logic lab=dump}
C {lab_pin.sym} 400 2200 0 0 {name=l239 sig_type=std_logic lab=fmir}
C {lab_pin.sym} 440 2230 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2200 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {cap.sym} 840 2200 0 0 {name=Cfd value=100f}
C {lab_pin.sym} 840 2170 0 0 {name=l243 sig_type=std_logic lab=dump}
C {lab_pin.sym} 840 2230 0 0 {name=l244 sig_type=std_logic lab=vss}
T {takes the steering steps that the follower is too slow for} 880 2245 0 0 0.2 0.2 {}
C {res.sym} 1260 2200 0 0 {name=Rk1 value=2meg}
C {lab_pin.sym} 1260 2170 0 0 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 2230 0 0 {name=l248 sig_type=std_logic lab=dump}
T {holds the switch terminals near mid-rail when disabled, so the off output switches stay reverse-biased} 1300 2245 0 0 0.2 0.2 {}
C {res.sym} 0 2420 0 0 {name=Rk2 value=2meg}
C {lab_pin.sym} 0 2390 0 0 {name=l251 sig_type=std_logic lab=dump}
C {lab_pin.sym} 0 2450 0 0 {name=l252 sig_type=std_logic lab=vss}
C {wire.sym} 0 2690 0 0 {name=CW1}
C {lab_pin.sym} 0 2680 0 0 {name=lw0 sig_type=std_logic lab=da}
C {wire.sym} 150 2690 0 0 {name=CW2}
C {lab_pin.sym} 150 2680 0 0 {name=lw1 sig_type=std_logic lab=db}
C {wire.sym} 300 2690 0 0 {name=CW3}
C {lab_pin.sym} 300 2680 0 0 {name=lw2 sig_type=std_logic lab=dc}
C {wire.sym} 450 2690 0 0 {name=CW4}
C {lab_pin.sym} 450 2680 0 0 {name=lw3 sig_type=std_logic lab=dn}
C {wire.sym} 600 2690 0 0 {name=CW5}
C {lab_pin.sym} 600 2680 0 0 {name=lw4 sig_type=std_logic lab=dump}
C {wire.sym} 750 2690 0 0 {name=CW6}
C {lab_pin.sym} 750 2680 0 0 {name=lw5 sig_type=std_logic lab=dz}
C {wire.sym} 900 2690 0 0 {name=CW7}
C {lab_pin.sym} 900 2680 0 0 {name=lw6 sig_type=std_logic lab=en}
C {wire.sym} 1050 2690 0 0 {name=CW8}
C {lab_pin.sym} 1050 2680 0 0 {name=lw7 sig_type=std_logic lab=enb}
C {wire.sym} 0 2750 0 0 {name=CW9}
C {lab_pin.sym} 0 2740 0 0 {name=lw8 sig_type=std_logic lab=fmir}
C {wire.sym} 150 2750 0 0 {name=CW10}
C {lab_pin.sym} 150 2740 0 0 {name=lw9 sig_type=std_logic lab=ftail}
C {wire.sym} 300 2750 0 0 {name=CW11}
C {lab_pin.sym} 300 2740 0 0 {name=lw10 sig_type=std_logic lab=ibias}
C {wire.sym} 450 2750 0 0 {name=CW12}
C {lab_pin.sym} 450 2740 0 0 {name=lw11 sig_type=std_logic lab=ndump}
C {wire.sym} 600 2750 0 0 {name=CW13}
C {lab_pin.sym} 600 2740 0 0 {name=lw12 sig_type=std_logic lab=ngate}
C {wire.sym} 750 2750 0 0 {name=CW14}
C {lab_pin.sym} 750 2740 0 0 {name=lw13 sig_type=std_logic lab=nsrc}
C {wire.sym} 900 2750 0 0 {name=CW15}
C {lab_pin.sym} 900 2740 0 0 {name=lw14 sig_type=std_logic lab=out}
C {wire.sym} 1050 2750 0 0 {name=CW16}
C {lab_pin.sym} 1050 2740 0 0 {name=lw15 sig_type=std_logic lab=pbias}
C {wire.sym} 0 2810 0 0 {name=CW17}
C {lab_pin.sym} 0 2800 0 0 {name=lw16 sig_type=std_logic lab=pdump}
C {wire.sym} 150 2810 0 0 {name=CW18}
C {lab_pin.sym} 150 2800 0 0 {name=lw17 sig_type=std_logic lab=pgate}
C {wire.sym} 300 2810 0 0 {name=CW19}
C {lab_pin.sym} 300 2800 0 0 {name=lw18 sig_type=std_logic lab=psrc}
C {wire.sym} 450 2810 0 0 {name=CW20}
C {lab_pin.sym} 450 2800 0 0 {name=lw19 sig_type=std_logic lab=ua}
C {wire.sym} 600 2810 0 0 {name=CW21}
C {lab_pin.sym} 600 2800 0 0 {name=lw20 sig_type=std_logic lab=ub}
C {wire.sym} 750 2810 0 0 {name=CW22}
C {lab_pin.sym} 750 2800 0 0 {name=lw21 sig_type=std_logic lab=uc}
C {wire.sym} 900 2810 0 0 {name=CW23}
C {lab_pin.sym} 900 2800 0 0 {name=lw22 sig_type=std_logic lab=up}
C {wire.sym} 1050 2810 0 0 {name=CW24}
C {lab_pin.sym} 1050 2800 0 0 {name=lw23 sig_type=std_logic lab=uz}
T {============================================================
cp_fine.sch : 100 uA current-steering charge pump
============================================================} -400 -160 0 0 0.4 0.4 {}
