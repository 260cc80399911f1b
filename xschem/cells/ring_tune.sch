v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p2 lab=vcoarse}
C {ipin.sym} -400 120 0 0 {name=p3 lab=vfine}
C {ipin.sym} -400 160 0 0 {name=p4 lab=vmid}
C {ipin.sym} -400 200 0 0 {name=p5 lab=en}
C {opin.sym} -400 240 0 0 {name=p6 lab=enb}
C {opin.sym} -400 280 0 0 {name=p7 lab=vbp}
C {opin.sym} -400 320 0 0 {name=p8 lab=vbn}
C {asap7_pfet.sym} 0 0 0 0 {name=Nib model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 20 -30 0 0 {name=l16 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l17 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {enable inverter} 40 45 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 420 0 0 0 {name=Nia model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 440 -30 0 0 {name=l22 sig_type=std_logic lab=enb}
C {lab_pin.sym} 400 0 0 0 {name=l23 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 30 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l25 sig_type=std_logic lab=vss}
T {enable inverter} 460 45 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 840 0 0 0 {name=Npa model=pmos_slvt nfin=512 l=42n}
C {lab_pin.sym} 860 -30 0 0 {name=l28 sig_type=std_logic lab=va}
C {lab_pin.sym} 820 0 0 0 {name=l29 sig_type=std_logic lab=va}
C {lab_pin.sym} 860 30 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {low-threshold diode keeps va high enough for Ncs to stay saturated} 880 45 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1260 0 0 0 {name=Ncs model=nmos_lvt nfin=256 l=42n}
C {lab_pin.sym} 1280 -30 0 0 {name=l34 sig_type=std_logic lab=va}
C {lab_pin.sym} 1240 0 0 0 {name=l35 sig_type=std_logic lab=vcoarse}
C {lab_pin.sym} 1280 30 0 0 {name=l36 sig_type=std_logic lab=xe}
C {lab_pin.sym} 1280 0 0 1 {name=l37 sig_type=std_logic lab=vss}
T {coarse input, sized so that the top of the range stays starved} 1300 45 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 220 0 0 {name=Nfx model=nmos_rvt nfin=24 l=42n}
C {lab_pin.sym} 20 190 0 0 {name=l40 sig_type=std_logic lab=va}
C {lab_pin.sym} -20 220 0 0 {name=l41 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 250 0 0 {name=l42 sig_type=std_logic lab=xe}
C {lab_pin.sym} 20 220 0 1 {name=l43 sig_type=std_logic lab=vss}
T {fixed share of the starving current, most of it at the low end of the range, and small enough that band 0 at ss and -40 C can fall a band step and a count below its frequency at vcmid} 40 265 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 420 220 0 0 {name=Nen model=nmos_rvt nfin=128 l=21n}
C {lab_pin.sym} 440 190 0 0 {name=l46 sig_type=std_logic lab=xe}
C {lab_pin.sym} 400 220 0 0 {name=l47 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 250 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 220 0 1 {name=l49 sig_type=std_logic lab=vss}
T {enable switch} 460 265 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 840 220 0 0 {name=Npb model=pmos_slvt nfin=256 l=42n}
C {lab_pin.sym} 860 190 0 0 {name=l52 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 820 220 0 0 {name=l53 sig_type=std_logic lab=va}
C {lab_pin.sym} 860 250 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 220 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {half of the va current to vbc} 880 265 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1260 220 0 0 {name=Nnb model=nmos_rvt nfin=256 l=42n}
C {lab_pin.sym} 1280 190 0 0 {name=l58 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1240 220 0 0 {name=l59 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1280 250 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 220 0 1 {name=l61 sig_type=std_logic lab=vss}
T {coarse diode} 1300 265 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 440 0 0 {name=Ntl model=nmos_rvt nfin=32 l=42n}
C {lab_pin.sym} 20 410 0 0 {name=l64 sig_type=std_logic lab=st}
C {lab_pin.sym} -20 440 0 0 {name=l65 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 20 470 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l67 sig_type=std_logic lab=vss}
T {fine tail, 1/16 of the va current} 40 485 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 420 440 0 0 {name=Nct model=nmos_rvt nfin=32 l=42n}
C {lab_pin.sym} 440 410 0 0 {name=l70 sig_type=std_logic lab=st}
C {lab_pin.sym} 400 440 0 0 {name=l71 sig_type=std_logic lab=vcoarse}
C {lab_pin.sym} 440 470 0 0 {name=l72 sig_type=std_logic lab=xt}
C {lab_pin.sym} 440 440 0 1 {name=l73 sig_type=std_logic lab=vss}
T {extra tail from mid-range, where the ring is less starved and needs a larger share} 460 485 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 840 440 0 0 {name=Ncu model=nmos_sram nfin=64 l=42n}
C {lab_pin.sym} 860 410 0 0 {name=l76 sig_type=std_logic lab=st}
C {lab_pin.sym} 820 440 0 0 {name=l77 sig_type=std_logic lab=vcoarse}
C {lab_pin.sym} 860 470 0 0 {name=l78 sig_type=std_logic lab=xt}
C {lab_pin.sym} 860 440 0 1 {name=l79 sig_type=std_logic lab=vss}
T {extra tail for the top of the range, high threshold so it turns on late} 880 485 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1260 440 0 0 {name=Net model=nmos_rvt nfin=256 l=21n}
C {lab_pin.sym} 1280 410 0 0 {name=l82 sig_type=std_logic lab=xt}
C {lab_pin.sym} 1240 440 0 0 {name=l83 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280 470 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 440 0 1 {name=l85 sig_type=std_logic lab=vss}
T {enable switch of the extra tails} 1300 485 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 660 0 0 {name=Nfp model=nmos_slvt nfin=256 l=42n}
C {lab_pin.sym} 20 630 0 0 {name=l88 sig_type=std_logic lab=va}
C {lab_pin.sym} -20 660 0 0 {name=l89 sig_type=std_logic lab=ga}
C {lab_pin.sym} 20 690 0 0 {name=l90 sig_type=std_logic lab=st}
C {lab_pin.sym} 20 660 0 1 {name=l91 sig_type=std_logic lab=vss}
T {fine pair in weak inversion, so the steered share is set by the gate difference and not by the tail} 40 705 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 420 660 0 0 {name=Nfm model=nmos_slvt nfin=256 l=42n}
C {lab_pin.sym} 440 630 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 660 0 0 {name=l95 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 440 690 0 0 {name=l96 sig_type=std_logic lab=st}
C {lab_pin.sym} 440 660 0 1 {name=l97 sig_type=std_logic lab=vss}
T {fine pair, dumped side} 460 705 0 0 0.2 0.2 {}
C {res.sym} 840 660 0 0 {name=Rat1 value=180k}
C {lab_pin.sym} 840 630 0 0 {name=l100 sig_type=std_logic lab=vfine}
C {lab_pin.sym} 840 690 0 0 {name=l101 sig_type=std_logic lab=ga}
T {attenuator upper leg, low impedance for low thermal noise at the pair} 880 705 0 0 0.2 0.2 {}
C {res.sym} 1260 660 0 0 {name=Rat2 value=112.5k}
C {lab_pin.sym} 1260 630 0 0 {name=l104 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1260 690 0 0 {name=l105 sig_type=std_logic lab=gx}
T {attenuator lower leg, 0.39 of vfine - vmid reaches the pair} 1300 705 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1680 660 0 0 {name=Nat model=nmos_slvt nfin=8 l=21n}
C {lab_pin.sym} 1700 630 0 0 {name=l106 sig_type=std_logic lab=gx}
C {lab_pin.sym} 1660 660 0 0 {name=l107 sig_type=std_logic lab=en}
C {lab_pin.sym} 1700 690 0 0 {name=l156 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1700 660 0 1 {name=l157 sig_type=std_logic lab=vss}
T {attenuator switch, about 1 kOhm when on, small against the lower leg} 1720 705 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 880 0 0 {name=Nmc model=nmos_rvt nfin=256 l=42n}
C {lab_pin.sym} 20 850 0 0 {name=l110 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 880 0 0 {name=l111 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 20 910 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l113 sig_type=std_logic lab=vss}
T {coarse current into the vbp diode} 40 925 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 880 0 0 {name=Npm model=pmos_rvt nfin=192 l=42n}
C {lab_pin.sym} 440 850 0 0 {name=l116 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 400 880 0 0 {name=l117 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 910 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 880 0 1 {name=l119 sig_type=std_logic lab=vdd}
T {vbp diode, same device as the ring PMOS starve, 192 fins for low mirror noise} 460 925 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 840 880 0 0 {name=Npn model=pmos_rvt nfin=192 l=42n}
C {lab_pin.sym} 860 850 0 0 {name=l122 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 880 0 0 {name=l123 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 910 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 880 0 1 {name=l125 sig_type=std_logic lab=vdd}
T {copy of the vbp current} 880 925 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1260 880 0 0 {name=Nnn model=nmos_rvt nfin=96 l=42n}
C {lab_pin.sym} 1280 850 0 0 {name=l128 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1240 880 0 0 {name=l129 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 910 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 880 0 1 {name=l131 sig_type=std_logic lab=vss}
T {vbn diode, same device as the ring NMOS starve, 96 fins for low mirror noise} 1300 925 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 1100 0 0 {name=Nua model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 20 1070 0 0 {name=l134 sig_type=std_logic lab=va}
C {lab_pin.sym} -20 1100 0 0 {name=l135 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1130 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l137 sig_type=std_logic lab=vdd}
T {off state, va high} 40 1145 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 1100 0 0 {name=Nup model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 440 1070 0 0 {name=l140 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 400 1100 0 0 {name=l141 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 1130 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1100 0 1 {name=l143 sig_type=std_logic lab=vdd}
T {off state, PMOS starves off} 460 1145 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 840 1100 0 0 {name=Ndc model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 860 1070 0 0 {name=l146 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 820 1100 0 0 {name=l147 sig_type=std_logic lab=enb}
C {lab_pin.sym} 860 1130 0 0 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1100 0 1 {name=l149 sig_type=std_logic lab=vss}
T {off state, vbc low} 880 1145 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1260 1100 0 0 {name=Ndn model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1280 1070 0 0 {name=l152 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1240 1100 0 0 {name=l153 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1280 1130 0 0 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1100 0 1 {name=l155 sig_type=std_logic lab=vss}
T {off state, NMOS starves off} 1300 1145 0 0 0.2 0.2 {}
C {wire.sym} 0 1370 0 0 {name=CW1}
C {lab_pin.sym} 0 1360 0 0 {name=lw0 sig_type=std_logic lab=en}
C {wire.sym} 150 1370 0 0 {name=CW2}
C {lab_pin.sym} 150 1360 0 0 {name=lw1 sig_type=std_logic lab=enb}
C {wire.sym} 300 1370 0 0 {name=CW3}
C {lab_pin.sym} 300 1360 0 0 {name=lw2 sig_type=std_logic lab=ga}
C {wire.sym} 450 1370 0 0 {name=CW4}
C {lab_pin.sym} 450 1360 0 0 {name=lw3 sig_type=std_logic lab=st}
C {wire.sym} 600 1370 0 0 {name=CW5}
C {lab_pin.sym} 600 1360 0 0 {name=lw4 sig_type=std_logic lab=va}
C {wire.sym} 750 1370 0 0 {name=CW6}
C {lab_pin.sym} 750 1360 0 0 {name=lw5 sig_type=std_logic lab=vbc}
C {wire.sym} 900 1370 0 0 {name=CW7}
C {lab_pin.sym} 900 1360 0 0 {name=lw6 sig_type=std_logic lab=vbn}
C {wire.sym} 1050 1370 0 0 {name=CW8}
C {lab_pin.sym} 1050 1360 0 0 {name=lw7 sig_type=std_logic lab=vbp}
C {wire.sym} 0 1430 0 0 {name=CW9}
C {lab_pin.sym} 0 1420 0 0 {name=lw8 sig_type=std_logic lab=vcoarse}
C {wire.sym} 150 1430 0 0 {name=CW10}
C {lab_pin.sym} 150 1420 0 0 {name=lw9 sig_type=std_logic lab=vfine}
C {wire.sym} 300 1430 0 0 {name=CW11}
C {lab_pin.sym} 300 1420 0 0 {name=lw10 sig_type=std_logic lab=vmid}
C {wire.sym} 450 1430 0 0 {name=CW12}
C {lab_pin.sym} 450 1420 0 0 {name=lw11 sig_type=std_logic lab=xe}
C {wire.sym} 600 1430 0 0 {name=CW13}
C {lab_pin.sym} 600 1420 0 0 {name=lw12 sig_type=std_logic lab=xt}
C {wire.sym} 750 1430 0 0 {name=CW14}
C {lab_pin.sym} 750 1420 0 0 {name=lw13 sig_type=std_logic lab=gx}
T {============================================================
ring_tune.sch : coarse and fine starving bias
============================================================} -400 -200 0 0 0.4 0.4 {}
T {The attenuator is two resistors, so its ratio holds over process and temperature. The fine gain share then falls by about a quarter at 125 C,} -400 1520 0 0 0.25 0.25 {}
T {because the weak-inversion pair's gain goes as 1/T, and the ratio is set so that the hot corner keeps the fine loop above 5 MHz.} -400 1550 0 0 0.25 0.25 {}
T {The attenuator loads vfine with about 290 kOhm to vmid, so the filter divider is 300 kOhm a leg to keep the parallel near 100 kOhm. Nat is off in standby to avoid discharging the held vfine.} -400 1580 0 0 0.25 0.25 {}
T {Every bias branch runs at about eight times the current the stages alone would need, because the mirrors' white noise on vbp and vbn moves all three stages together} -400 1610 0 0 0.25 0.25 {}
T {and set the ring's phase noise. The whole chain is scaled alike, so its voltages and the fine share do not move. With the stages it draws about 2 mW at tt near 7 GHz.} -400 1640 0 0 0.25 0.25 {}
T {The pair's gate sits behind the attenuator's 69 kOhm, so its 256 fins put a pole near 400 MHz at tt, about 1.5 degrees at a 10 MHz crossover. A step of vcoarse} -400 1670 0 0 0.25 0.25 {}
T {moves st by tens of millivolts and kicks that gate through the pair's source, and the ring then takes about 3 ns to settle within 0.01%.} -400 1700 0 0 0.25 0.25 {}
T {Nfx has its gate on en, which follows the supply. It carries most of the current at the low end of the range and half of the supply pushing at 7 GHz.} -400 1730 0 0 0.25 0.25 {}
