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
C {ipin.sym} -400 200 0 0 {name=p5 lab=preset}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vcmid}
C {ipin.sym} -400 280 0 0 {name=p7 lab=ibias}
C {iopin.sym} -400 320 0 0 {name=p8 lab=out}
C {asap7_nfet.sym} 0 0 0 0 {name=Nia model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 -30 0 0 {name=l16 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l17 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {enable inverter} 40 45 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 0 0 0 {name=Nib model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 440 -30 0 0 {name=l22 sig_type=std_logic lab=enb}
C {lab_pin.sym} 400 0 0 0 {name=l23 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 30 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 840 0 0 0 {name=Nua model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 860 -30 0 0 {name=l27 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 820 0 0 0 {name=l28 sig_type=std_logic lab=up}
C {lab_pin.sym} 860 30 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {NAND of up and en, drives the PMOS switch directly. Every driver has 4 fins, because a switch turns on where its gate crosses its source less a threshold, and the source follows vcoarse. At 2 fins the slower gate edges tilted the zero-charge point by 3 ps over the coarse range} 880 45 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 0 0 0 {name=Nub model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1280 -30 0 0 {name=l33 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1240 0 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280 30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 220 0 0 {name=Nuc model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 20 190 0 0 {name=l38 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 220 0 0 {name=l39 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 250 0 0 {name=l40 sig_type=std_logic lab=uz}
C {lab_pin.sym} 20 220 0 1 {name=l41 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 420 220 0 0 {name=Nud model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 440 190 0 0 {name=l43 sig_type=std_logic lab=uz}
C {lab_pin.sym} 400 220 0 0 {name=l44 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 250 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 220 0 1 {name=l46 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 840 220 0 0 {name=Nue model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 860 190 0 0 {name=l48 sig_type=std_logic lab=pdump}
C {lab_pin.sym} 820 220 0 0 {name=l49 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 860 250 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 220 0 1 {name=l51 sig_type=std_logic lab=vss}
T {dump opens after the output switch closes} 880 265 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 220 0 0 {name=Nuf model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1280 190 0 0 {name=l54 sig_type=std_logic lab=pdump}
C {lab_pin.sym} 1240 220 0 0 {name=l55 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1280 250 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 220 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 0 440 0 0 {name=Nda model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 20 410 0 0 {name=l59 sig_type=std_logic lab=dnx}
C {lab_pin.sym} -20 440 0 0 {name=l60 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 470 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {NAND of dn and en} 40 485 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 440 0 0 {name=Ndb model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 440 410 0 0 {name=l65 sig_type=std_logic lab=dnx}
C {lab_pin.sym} 400 440 0 0 {name=l66 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 470 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 440 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 440 0 0 {name=Ndc model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 860 410 0 0 {name=l70 sig_type=std_logic lab=dnx}
C {lab_pin.sym} 820 440 0 0 {name=l71 sig_type=std_logic lab=dn}
C {lab_pin.sym} 860 470 0 0 {name=l72 sig_type=std_logic lab=dz}
C {lab_pin.sym} 860 440 0 1 {name=l73 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1260 440 0 0 {name=Ndd model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1280 410 0 0 {name=l75 sig_type=std_logic lab=dz}
C {lab_pin.sym} 1240 440 0 0 {name=l76 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280 470 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 440 0 1 {name=l78 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 0 660 0 0 {name=Nde model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 20 630 0 0 {name=l80 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -20 660 0 0 {name=l81 sig_type=std_logic lab=dnx}
C {lab_pin.sym} 20 690 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l83 sig_type=std_logic lab=vss}
T {NMOS switch gate} 40 705 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 660 0 0 {name=Ndf model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 440 630 0 0 {name=l86 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 400 660 0 0 {name=l87 sig_type=std_logic lab=dnx}
C {lab_pin.sym} 440 690 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 660 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 660 0 0 {name=Ndg model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 860 630 0 0 {name=l91 sig_type=std_logic lab=ndump}
C {lab_pin.sym} 820 660 0 0 {name=l92 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 860 690 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 660 0 1 {name=l94 sig_type=std_logic lab=vss}
T {dump opens after the output switch closes} 880 705 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 660 0 0 {name=Ndh model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1280 630 0 0 {name=l97 sig_type=std_logic lab=ndump}
C {lab_pin.sym} 1240 660 0 0 {name=l98 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1280 690 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 660 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 880 0 0 {name=Nmd model=nmos_rvt nfin=40 l=84n}
C {lab_pin.sym} 20 850 0 0 {name=l102 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 880 0 0 {name=l103 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 910 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l105 sig_type=std_logic lab=vss}
T {input diode, 10 uA, or about 28 uA in the pull-in gear. Every mirror leg is drawn at 84 nm, the longest device allowed, because mismatch falls with gate area} 40 925 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 420 880 0 0 {name=Nmo model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 440 850 0 0 {name=l108 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 400 880 0 0 {name=l109 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 910 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 880 0 1 {name=l111 sig_type=std_logic lab=vss}
T {shorts the diode when disabled} 460 925 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 840 880 0 0 {name=Nmp model=nmos_rvt nfin=32 l=84n}
C {lab_pin.sym} 860 850 0 0 {name=l114 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 820 880 0 0 {name=l115 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 910 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 880 0 1 {name=l117 sig_type=std_logic lab=vss}
T {8 uA into the PMOS diode, which the servo trims} 880 925 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1260 880 0 0 {name=Nms model=nmos_rvt nfin=32 l=84n}
C {lab_pin.sym} 1280 850 0 0 {name=l120 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 1240 880 0 0 {name=l121 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1280 910 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 880 0 1 {name=l123 sig_type=std_logic lab=vss}
T {sink, ratio 0.8. At 64 fins here and in the source and replicas the replica matching improved, but the zero-charge point tilted 1 ps more over the coarse range} 1300 925 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 1100 0 0 {name=Npd model=pmos_rvt nfin=32 l=84n}
C {lab_pin.sym} 20 1070 0 0 {name=l126 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 1100 0 0 {name=l127 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 1130 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l129 sig_type=std_logic lab=vdd}
T {PMOS diode} 40 1145 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 1100 0 0 {name=Npo model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 440 1070 0 0 {name=l132 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 400 1100 0 0 {name=l133 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 1130 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1100 0 1 {name=l135 sig_type=std_logic lab=vdd}
T {turns the source off when disabled} 460 1145 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 840 1100 0 0 {name=Nps model=pmos_rvt nfin=32 l=84n}
C {lab_pin.sym} 860 1070 0 0 {name=l138 sig_type=std_logic lab=psrc}
C {lab_pin.sym} 820 1100 0 0 {name=l139 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 860 1130 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1100 0 1 {name=l141 sig_type=std_logic lab=vdd}
T {source, ratio 1} 880 1145 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 1100 0 0 {name=Nso model=pmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 1280 1070 0 0 {name=l144 sig_type=std_logic lab=out}
C {lab_pin.sym} 1240 1100 0 0 {name=l145 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1280 1130 0 0 {name=l146 sig_type=std_logic lab=psrc}
C {lab_pin.sym} 1280 1100 0 1 {name=l147 sig_type=std_logic lab=vdd}
T {3 fins at 21 nm. At 42 nm the switch dropped 0.24 V at the geared current at ss, and 6 or 8 fins tilt the zero-charge point by 2 to 3 ps over the coarse range} 1300 1145 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 1320 0 0 {name=Nsd model=pmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 20 1290 0 0 {name=l150 sig_type=std_logic lab=dump}
C {lab_pin.sym} -20 1320 0 0 {name=l151 sig_type=std_logic lab=pdump}
C {lab_pin.sym} 20 1350 0 0 {name=l152 sig_type=std_logic lab=psrc}
C {lab_pin.sym} 20 1320 0 1 {name=l153 sig_type=std_logic lab=vdd}
T {dump switch, sized as the output switch} 40 1365 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 420 1320 0 0 {name=Nto model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 440 1290 0 0 {name=l155 sig_type=std_logic lab=out}
C {lab_pin.sym} 400 1320 0 0 {name=l156 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 440 1350 0 0 {name=l157 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 440 1320 0 1 {name=l158 sig_type=std_logic lab=vss}
T {3 fins at 21 nm, as the up switch} 460 1365 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 840 1320 0 0 {name=Ntd model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 860 1290 0 0 {name=l161 sig_type=std_logic lab=dump}
C {lab_pin.sym} 820 1320 0 0 {name=l162 sig_type=std_logic lab=ndump}
C {lab_pin.sym} 860 1350 0 0 {name=l163 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 860 1320 0 1 {name=l164 sig_type=std_logic lab=vss}
T {dump switch, sized as the output switch} 880 1365 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1260 1320 0 0 {name=Nfa model=nmos_rvt nfin=8 l=84n}
C {lab_pin.sym} 1280 1290 0 0 {name=l166 sig_type=std_logic lab=ftail}
C {lab_pin.sym} 1240 1320 0 0 {name=l167 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1280 1350 0 0 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1320 0 1 {name=l169 sig_type=std_logic lab=vss}
T {2 uA tail of the follower's NMOS pair, off with the diode in standby} 1300 1365 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 1540 0 0 {name=Nfb model=nmos_slvt nfin=16 l=42n}
C {lab_pin.sym} 20 1510 0 0 {name=l172 sig_type=std_logic lab=fmir}
C {lab_pin.sym} -20 1540 0 0 {name=l173 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 1570 0 0 {name=l174 sig_type=std_logic lab=ftail}
C {lab_pin.sym} 20 1540 0 1 {name=l175 sig_type=std_logic lab=vss}
T {follower NMOS pair, takes over from the PMOS pair above vcoarse 0.3 V. 16 fins, because its offset moves psrc and nsrc against out} 40 1585 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 420 1540 0 0 {name=Nfc model=nmos_slvt nfin=16 l=42n}
C {lab_pin.sym} 440 1510 0 0 {name=l176 sig_type=std_logic lab=dump}
C {lab_pin.sym} 400 1540 0 0 {name=l177 sig_type=std_logic lab=dump}
C {lab_pin.sym} 440 1570 0 0 {name=l178 sig_type=std_logic lab=ftail}
C {lab_pin.sym} 440 1540 0 1 {name=l179 sig_type=std_logic lab=vss}
T {unity-gain follower, holds dump at out so the zero-charge point does not move with vcoarse} 460 1585 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 840 1540 0 0 {name=Nfd model=pmos_slvt nfin=4 l=42n}
C {lab_pin.sym} 860 1510 0 0 {name=l180 sig_type=std_logic lab=fmir}
C {lab_pin.sym} 820 1540 0 0 {name=l181 sig_type=std_logic lab=fmir}
C {lab_pin.sym} 860 1570 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1540 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1260 1540 0 0 {name=Nqa model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 1510 0 0 {name=l184 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1240 1540 0 0 {name=l185 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1280 1570 0 0 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1540 0 1 {name=l187 sig_type=std_logic lab=vss}
T {preset inverter} 1300 1585 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 1760 0 0 {name=Nqb model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 1730 0 0 {name=l190 sig_type=std_logic lab=presetb}
C {lab_pin.sym} -20 1760 0 0 {name=l191 sig_type=std_logic lab=preset}
C {lab_pin.sym} 20 1790 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1760 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 420 1760 0 0 {name=Nqn model=nmos_rvt nfin=24 l=21n}
C {lab_pin.sym} 440 1730 0 0 {name=l195 sig_type=std_logic lab=out}
C {lab_pin.sym} 400 1760 0 0 {name=l196 sig_type=std_logic lab=preset}
C {lab_pin.sym} 440 1790 0 0 {name=l197 sig_type=std_logic lab=vcmid}
C {lab_pin.sym} 440 1760 0 1 {name=l198 sig_type=std_logic lab=vss}
T {transmission gate, under 1 kOhm at mid-rail} 460 1805 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 840 1760 0 0 {name=Nqp model=pmos_rvt nfin=24 l=21n}
C {lab_pin.sym} 860 1730 0 0 {name=l201 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 1760 0 0 {name=l202 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 860 1790 0 0 {name=l203 sig_type=std_logic lab=vcmid}
C {lab_pin.sym} 860 1760 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {res.sym} 1260 1760 0 0 {name=Rk1 value=2meg}
C {lab_pin.sym} 1260 1730 0 0 {name=l206 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1790 0 0 {name=l207 sig_type=std_logic lab=dump}
T {holds the switch terminals near mid-rail when disabled, so the off output switches stay reverse-biased} 1300 1805 0 0 0.2 0.2 {}
C {res.sym} 0 1980 0 0 {name=Rk2 value=2meg}
C {lab_pin.sym} 0 1950 0 0 {name=l210 sig_type=std_logic lab=dump}
C {lab_pin.sym} 0 2010 0 0 {name=l211 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 420 1980 0 0 {name=Nfe model=pmos_slvt nfin=4 l=42n}
C {lab_pin.sym} 440 1950 0 0 {name=l212 sig_type=std_logic lab=dump}
C {lab_pin.sym} 400 1980 0 0 {name=l213 sig_type=std_logic lab=fmir}
C {lab_pin.sym} 440 2010 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1980 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {cap.sym} 840 1980 0 0 {name=Cfd value=100f}
C {lab_pin.sym} 840 1950 0 0 {name=l216 sig_type=std_logic lab=dump}
C {lab_pin.sym} 840 2010 0 0 {name=l217 sig_type=std_logic lab=vss}
T {takes the steering steps that the follower is too slow for} 880 2025 0 0 0.2 0.2 {}
C {wire.sym} 0 2250 0 0 {name=CW1}
C {lab_pin.sym} 0 2240 0 0 {name=lw0 sig_type=std_logic lab=dn}
C {wire.sym} 150 2250 0 0 {name=CW2}
C {lab_pin.sym} 150 2240 0 0 {name=lw1 sig_type=std_logic lab=dnx}
C {wire.sym} 300 2250 0 0 {name=CW3}
C {lab_pin.sym} 300 2240 0 0 {name=lw2 sig_type=std_logic lab=dump}
C {wire.sym} 450 2250 0 0 {name=CW4}
C {lab_pin.sym} 450 2240 0 0 {name=lw3 sig_type=std_logic lab=dz}
C {wire.sym} 600 2250 0 0 {name=CW5}
C {lab_pin.sym} 600 2240 0 0 {name=lw4 sig_type=std_logic lab=en}
C {wire.sym} 750 2250 0 0 {name=CW6}
C {lab_pin.sym} 750 2240 0 0 {name=lw5 sig_type=std_logic lab=enb}
C {wire.sym} 900 2250 0 0 {name=CW7}
C {lab_pin.sym} 900 2240 0 0 {name=lw6 sig_type=std_logic lab=ibias}
C {wire.sym} 1050 2250 0 0 {name=CW8}
C {lab_pin.sym} 1050 2240 0 0 {name=lw7 sig_type=std_logic lab=ndump}
C {wire.sym} 0 2310 0 0 {name=CW9}
C {lab_pin.sym} 0 2300 0 0 {name=lw8 sig_type=std_logic lab=ngate}
C {wire.sym} 150 2310 0 0 {name=CW10}
C {lab_pin.sym} 150 2300 0 0 {name=lw9 sig_type=std_logic lab=nsrc}
C {wire.sym} 300 2310 0 0 {name=CW11}
C {lab_pin.sym} 300 2300 0 0 {name=lw10 sig_type=std_logic lab=out}
C {wire.sym} 450 2310 0 0 {name=CW12}
C {lab_pin.sym} 450 2300 0 0 {name=lw11 sig_type=std_logic lab=pbias}
C {wire.sym} 600 2310 0 0 {name=CW13}
C {lab_pin.sym} 600 2300 0 0 {name=lw12 sig_type=std_logic lab=pdump}
C {wire.sym} 750 2310 0 0 {name=CW14}
C {lab_pin.sym} 750 2300 0 0 {name=lw13 sig_type=std_logic lab=pgate}
C {wire.sym} 900 2310 0 0 {name=CW15}
C {lab_pin.sym} 900 2300 0 0 {name=lw14 sig_type=std_logic lab=preset}
C {wire.sym} 1050 2310 0 0 {name=CW16}
C {lab_pin.sym} 1050 2300 0 0 {name=lw15 sig_type=std_logic lab=presetb}
C {wire.sym} 0 2370 0 0 {name=CW17}
C {lab_pin.sym} 0 2360 0 0 {name=lw16 sig_type=std_logic lab=psrc}
C {wire.sym} 150 2370 0 0 {name=CW18}
C {lab_pin.sym} 150 2360 0 0 {name=lw17 sig_type=std_logic lab=fmir}
C {wire.sym} 300 2370 0 0 {name=CW19}
C {lab_pin.sym} 300 2360 0 0 {name=lw18 sig_type=std_logic lab=ftail}
C {wire.sym} 450 2370 0 0 {name=CW20}
C {lab_pin.sym} 450 2360 0 0 {name=lw19 sig_type=std_logic lab=up}
C {wire.sym} 600 2370 0 0 {name=CW21}
C {lab_pin.sym} 600 2360 0 0 {name=lw20 sig_type=std_logic lab=uz}
C {wire.sym} 750 2370 0 0 {name=CW22}
C {lab_pin.sym} 750 2360 0 0 {name=lw21 sig_type=std_logic lab=vcmid}
C {asap7_pfet.sym} 1680 0 0 0 {name=Npr model=pmos_rvt nfin=32 l=84n}
C {lab_pin.sym} 1700 -30 0 0 {name=l218 sig_type=std_logic lab=prs}
C {lab_pin.sym} 1660 0 0 0 {name=l219 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1700 30 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 1 {name=l221 sig_type=std_logic lab=vdd}
T {replica of the source, full size, since a quarter-size replica set most of the up/down mismatch} 1720 45 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1680 220 0 0 {name=Nsr model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1700 190 0 0 {name=l222 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1660 220 0 0 {name=l223 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1700 250 0 0 {name=l224 sig_type=std_logic lab=prs}
C {lab_pin.sym} 1700 220 0 1 {name=l225 sig_type=std_logic lab=vdd}
T {replica up switch, on while enabled. 4 fins against the output switch's 3, so that the main pump keeps the small down surplus that centres the zero-charge point over the coarse range} 1720 265 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1680 440 0 0 {name=Ntr model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1700 410 0 0 {name=l226 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1660 440 0 0 {name=l227 sig_type=std_logic lab=en}
C {lab_pin.sym} 1700 470 0 0 {name=l228 sig_type=std_logic lab=nrs}
C {lab_pin.sym} 1700 440 0 1 {name=l229 sig_type=std_logic lab=vss}
T {replica down switch, 2 fins against the output switch's 3. The main pump then keeps a small down surplus, which moves the zero-charge point 0.1 to 0.5 ps positive (most at ss) and centres the worst mismatch draws, which fall at 0.5 V} 1720 485 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1680 660 0 0 {name=Nmr model=nmos_rvt nfin=32 l=84n}
C {lab_pin.sym} 1700 630 0 0 {name=l230 sig_type=std_logic lab=nrs}
C {lab_pin.sym} 1660 660 0 0 {name=l231 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1700 690 0 0 {name=l232 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 660 0 1 {name=l233 sig_type=std_logic lab=vss}
T {replica of the sink, full size} 1720 705 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1680 880 0 0 {name=Nra model=nmos_rvt nfin=16 l=84n}
C {lab_pin.sym} 1700 850 0 0 {name=l234 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 1660 880 0 0 {name=l235 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1700 910 0 0 {name=l236 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 880 0 1 {name=l237 sig_type=std_logic lab=vss}
T {4 uA tail of the servo's NMOS pair, off with the diode in standby} 1720 925 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1680 1100 0 0 {name=Nrb model=nmos_slvt nfin=8 l=42n}
C {lab_pin.sym} 1700 1070 0 0 {name=l238 sig_type=std_logic lab=rmir}
C {lab_pin.sym} 1660 1100 0 0 {name=l239 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1700 1130 0 0 {name=l240 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 1700 1100 0 1 {name=l241 sig_type=std_logic lab=vss}
T {servo NMOS pair, replica side. slvt, so that it carries the servo from vcoarse 0.3 V up, where the PMOS pair runs out of tail headroom} 1720 1145 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1680 1320 0 0 {name=Nrc model=nmos_slvt nfin=8 l=42n}
C {lab_pin.sym} 1700 1290 0 0 {name=l242 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 1660 1320 0 0 {name=l243 sig_type=std_logic lab=out}
C {lab_pin.sym} 1700 1350 0 0 {name=l244 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 1700 1320 0 1 {name=l245 sig_type=std_logic lab=vss}
T {servo NMOS pair, output side, folded through its own diode, because at vcoarse 0.55 V its source sits above pbias} 1720 1365 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1680 1540 0 0 {name=Nrd model=pmos_slvt nfin=4 l=42n}
C {lab_pin.sym} 1700 1510 0 0 {name=l246 sig_type=std_logic lab=rmir}
C {lab_pin.sym} 1660 1540 0 0 {name=l247 sig_type=std_logic lab=rmir}
C {lab_pin.sym} 1700 1570 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1540 0 1 {name=l249 sig_type=std_logic lab=vdd}
T {slvt diodes, so the NMOS pair keeps 0.1 V across it at vcoarse 0.55 V and 0.665 V supply} 1720 1585 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1680 1760 0 0 {name=Nre model=pmos_slvt nfin=4 l=42n}
C {lab_pin.sym} 1700 1730 0 0 {name=l250 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1660 1760 0 0 {name=l251 sig_type=std_logic lab=rmir}
C {lab_pin.sym} 1700 1790 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1760 0 1 {name=l253 sig_type=std_logic lab=vdd}
T {sources the replica side's current into pbias} 1720 1805 0 0 0.2 0.2 {}
C {cap.sym} 1680 1980 0 0 {name=Crep value=50f}
C {lab_pin.sym} 1680 1950 0 0 {name=l254 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1680 2010 0 0 {name=l255 sig_type=std_logic lab=vss}
T {dominant pole of the servo loop} 1720 2025 0 0 0.2 0.2 {}
C {wire.sym} 900 2370 0 0 {name=CW23}
C {lab_pin.sym} 900 2360 0 0 {name=lw22 sig_type=std_logic lab=nrs}
C {wire.sym} 1050 2370 0 0 {name=CW24}
C {lab_pin.sym} 1050 2360 0 0 {name=lw23 sig_type=std_logic lab=prs}
C {wire.sym} 0 2430 0 0 {name=CW25}
C {lab_pin.sym} 0 2420 0 0 {name=lw24 sig_type=std_logic lab=rep}
C {wire.sym} 150 2430 0 0 {name=CW26}
C {lab_pin.sym} 150 2420 0 0 {name=lw25 sig_type=std_logic lab=rmir}
C {wire.sym} 300 2430 0 0 {name=CW27}
C {lab_pin.sym} 300 2420 0 0 {name=lw26 sig_type=std_logic lab=rtail}
C {asap7_nfet.sym} 2520 0 0 0 {name=Nbm model=nmos_rvt nfin=8 l=84n}
C {lab_pin.sym} 2540 -30 0 0 {name=l400 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 2500 0 0 0 {name=l401 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2540 30 0 0 {name=l402 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 0 0 1 {name=l403 sig_type=std_logic lab=vss}
T {2 uA into the PMOS tail diode} 2560 45 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2520 220 0 0 {name=Nbd model=pmos_rvt nfin=8 l=84n}
C {lab_pin.sym} 2540 190 0 0 {name=l404 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 2500 220 0 0 {name=l405 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 2540 250 0 0 {name=l406 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 220 0 1 {name=l407 sig_type=std_logic lab=vdd}
T {PMOS tail diode} 2560 265 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2520 440 0 0 {name=Nbo model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 2540 410 0 0 {name=l408 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 2500 440 0 0 {name=l409 sig_type=std_logic lab=en}
C {lab_pin.sym} 2540 470 0 0 {name=l410 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 440 0 1 {name=l411 sig_type=std_logic lab=vdd}
T {turns the PMOS tails off when disabled} 2560 485 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2520 660 0 0 {name=Nrp model=pmos_rvt nfin=16 l=84n}
C {lab_pin.sym} 2540 630 0 0 {name=l412 sig_type=std_logic lab=rptl}
C {lab_pin.sym} 2500 660 0 0 {name=l413 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 2540 690 0 0 {name=l414 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 660 0 1 {name=l415 sig_type=std_logic lab=vdd}
T {4 uA tail of the servo's PMOS pair} 2560 705 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2520 880 0 0 {name=Nrf model=pmos_slvt nfin=8 l=42n}
C {lab_pin.sym} 2540 850 0 0 {name=l416 sig_type=std_logic lab=rmin}
C {lab_pin.sym} 2500 880 0 0 {name=l417 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2540 910 0 0 {name=l418 sig_type=std_logic lab=rptl}
C {lab_pin.sym} 2540 880 0 1 {name=l419 sig_type=std_logic lab=vdd}
T {servo PMOS pair, replica side. It carries the servo from vcoarse 0.35 V down, where the NMOS tail is starved} 2560 925 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2520 1100 0 0 {name=Nrg model=pmos_slvt nfin=8 l=42n}
C {lab_pin.sym} 2540 1070 0 0 {name=l420 sig_type=std_logic lab=rmip}
C {lab_pin.sym} 2500 1100 0 0 {name=l421 sig_type=std_logic lab=out}
C {lab_pin.sym} 2540 1130 0 0 {name=l422 sig_type=std_logic lab=rptl}
C {lab_pin.sym} 2540 1100 0 1 {name=l423 sig_type=std_logic lab=vdd}
T {servo PMOS pair, output side} 2560 1145 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2520 1320 0 0 {name=Nrh model=pmos_slvt nfin=4 l=42n}
C {lab_pin.sym} 2540 1290 0 0 {name=l424 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 2500 1320 0 0 {name=l425 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 2540 1350 0 0 {name=l426 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 1320 0 1 {name=l427 sig_type=std_logic lab=vdd}
T {diode of the NMOS pair's output side} 2560 1365 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2520 1540 0 0 {name=Nri model=pmos_slvt nfin=4 l=42n}
C {lab_pin.sym} 2540 1510 0 0 {name=l428 sig_type=std_logic lab=rmin}
C {lab_pin.sym} 2500 1540 0 0 {name=l429 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 2540 1570 0 0 {name=l430 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 1540 0 1 {name=l431 sig_type=std_logic lab=vdd}
T {folds it onto the sink diode} 2560 1585 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2520 1760 0 0 {name=Nrj model=nmos_slvt nfin=4 l=42n}
C {lab_pin.sym} 2540 1730 0 0 {name=l432 sig_type=std_logic lab=rmin}
C {lab_pin.sym} 2500 1760 0 0 {name=l433 sig_type=std_logic lab=rmin}
C {lab_pin.sym} 2540 1790 0 0 {name=l434 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 1760 0 1 {name=l435 sig_type=std_logic lab=vss}
T {slvt diodes, so the PMOS pair keeps 0.1 V across it at vcoarse 0.15 V} 2560 1805 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2940 0 0 0 {name=Nrk model=nmos_slvt nfin=4 l=42n}
C {lab_pin.sym} 2960 -30 0 0 {name=l436 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2920 0 0 0 {name=l437 sig_type=std_logic lab=rmin}
C {lab_pin.sym} 2960 30 0 0 {name=l438 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2960 0 0 1 {name=l439 sig_type=std_logic lab=vss}
T {sinks from pbias. With Nre it gives pbias the difference of both pairs} 2980 45 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2940 220 0 0 {name=Nrl model=nmos_slvt nfin=4 l=42n}
C {lab_pin.sym} 2960 190 0 0 {name=l440 sig_type=std_logic lab=rmip}
C {lab_pin.sym} 2920 220 0 0 {name=l441 sig_type=std_logic lab=rmip}
C {lab_pin.sym} 2960 250 0 0 {name=l442 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2960 220 0 1 {name=l443 sig_type=std_logic lab=vss}
T {diode of the PMOS pair's output side} 2980 265 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2940 440 0 0 {name=Nrm model=nmos_slvt nfin=4 l=42n}
C {lab_pin.sym} 2960 410 0 0 {name=l444 sig_type=std_logic lab=rmir}
C {lab_pin.sym} 2920 440 0 0 {name=l445 sig_type=std_logic lab=rmip}
C {lab_pin.sym} 2960 470 0 0 {name=l446 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2960 440 0 1 {name=l447 sig_type=std_logic lab=vss}
T {folds it onto the source diode} 2980 485 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2940 660 0 0 {name=Nfp model=pmos_rvt nfin=8 l=84n}
C {lab_pin.sym} 2960 630 0 0 {name=l448 sig_type=std_logic lab=fptl}
C {lab_pin.sym} 2920 660 0 0 {name=l449 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 2960 690 0 0 {name=l450 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2960 660 0 1 {name=l451 sig_type=std_logic lab=vdd}
T {2 uA tail of the follower's PMOS pair} 2980 705 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2940 880 0 0 {name=Nff model=pmos_slvt nfin=16 l=42n}
C {lab_pin.sym} 2960 850 0 0 {name=l452 sig_type=std_logic lab=fmin}
C {lab_pin.sym} 2920 880 0 0 {name=l453 sig_type=std_logic lab=out}
C {lab_pin.sym} 2960 910 0 0 {name=l454 sig_type=std_logic lab=fptl}
C {lab_pin.sym} 2960 880 0 1 {name=l455 sig_type=std_logic lab=vdd}
T {follower PMOS pair, carries it from vcoarse 0.35 V down} 2980 925 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2940 1100 0 0 {name=Nfg model=pmos_slvt nfin=16 l=42n}
C {lab_pin.sym} 2960 1070 0 0 {name=l456 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2920 1100 0 0 {name=l457 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2960 1130 0 0 {name=l458 sig_type=std_logic lab=fptl}
C {lab_pin.sym} 2960 1100 0 1 {name=l459 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2940 1320 0 0 {name=Nfh model=nmos_slvt nfin=4 l=42n}
C {lab_pin.sym} 2960 1290 0 0 {name=l460 sig_type=std_logic lab=fmin}
C {lab_pin.sym} 2920 1320 0 0 {name=l461 sig_type=std_logic lab=fmin}
C {lab_pin.sym} 2960 1350 0 0 {name=l462 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2960 1320 0 1 {name=l463 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 2940 1540 0 0 {name=Nfi model=nmos_slvt nfin=4 l=42n}
C {lab_pin.sym} 2960 1510 0 0 {name=l464 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2920 1540 0 0 {name=l465 sig_type=std_logic lab=fmin}
C {lab_pin.sym} 2960 1570 0 0 {name=l466 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2960 1540 0 1 {name=l467 sig_type=std_logic lab=vss}
C {wire.sym} 450 2430 0 0 {name=CW28}
C {lab_pin.sym} 450 2420 0 0 {name=lw27 sig_type=std_logic lab=ptail}
C {wire.sym} 600 2430 0 0 {name=CW29}
C {lab_pin.sym} 600 2420 0 0 {name=lw28 sig_type=std_logic lab=rmid}
C {wire.sym} 750 2430 0 0 {name=CW30}
C {lab_pin.sym} 750 2420 0 0 {name=lw29 sig_type=std_logic lab=rmin}
C {wire.sym} 900 2430 0 0 {name=CW31}
C {lab_pin.sym} 900 2420 0 0 {name=lw30 sig_type=std_logic lab=rmip}
C {wire.sym} 1050 2430 0 0 {name=CW32}
C {lab_pin.sym} 1050 2420 0 0 {name=lw31 sig_type=std_logic lab=rptl}
C {wire.sym} 0 2490 0 0 {name=CW33}
C {lab_pin.sym} 0 2480 0 0 {name=lw32 sig_type=std_logic lab=fmin}
C {wire.sym} 150 2490 0 0 {name=CW34}
C {lab_pin.sym} 150 2480 0 0 {name=lw33 sig_type=std_logic lab=fptl}
T {The servo sets the source so that the replica's up and down currents match at the output voltage, because the sources drift apart by 16% over the coarse range and their mismatch times the reset overlap moved the zero-charge point. The servo and the follower each have an NMOS and a PMOS input pair, so that one of them works at every vcoarse from 0.15 to 0.55 V and every corner. A lone NMOS pair starved its tail below vcoarse 0.3 V at ss and -40 C.} -400 2560 0 0 0.25 0.25 {}
T {============================================================
cp_coarse.sch : 8 uA charge pump with preset
============================================================} -400 -160 0 0 0.4 0.4 {}
