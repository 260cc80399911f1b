v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p2 lab=en}
C {ipin.sym} -400 120 0 0 {name=p3 lab=gear}
C {opin.sym} -400 160 0 0 {name=p4 lab=ibias_f}
C {opin.sym} -400 200 0 0 {name=p5 lab=ibias_c}
C {opin.sym} -400 240 0 0 {name=p6 lab=vmid}
C {opin.sym} -400 280 0 0 {name=p7 lab=vcmid}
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
C {asap7_pfet.sym} 840 0 0 0 {name=Nrd model=pmos_rvt nfin=8 l=42n}
C {lab_pin.sym} 860 -30 0 0 {name=l25 sig_type=std_logic lab=pref}
C {lab_pin.sym} 820 0 0 0 {name=l26 sig_type=std_logic lab=pref}
C {lab_pin.sym} 860 30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {diode, Vsg near 0.38 V at 10 uA} 880 45 0 0 0.2 0.2 {}
C {res.sym} 1260 0 0 0 {name=Rref value=32k}
C {lab_pin.sym} 1260 -30 0 0 {name=l31 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1260 30 0 0 {name=l32 sig_type=std_logic lab=rref}
T {sets 10 uA from vdd less one Vsg} 1300 45 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 220 0 0 {name=Nre model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 20 190 0 0 {name=l35 sig_type=std_logic lab=rref}
C {lab_pin.sym} -20 220 0 0 {name=l36 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 250 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l38 sig_type=std_logic lab=vss}
T {branch enable} 40 265 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 220 0 0 {name=Nro model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 440 190 0 0 {name=l41 sig_type=std_logic lab=pref}
C {lab_pin.sym} 400 220 0 0 {name=l42 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 250 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 220 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {turns the mirrors off when disabled} 460 265 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 840 220 0 0 {name=Nof model=pmos_rvt nfin=8 l=42n}
C {lab_pin.sym} 860 190 0 0 {name=l47 sig_type=std_logic lab=ibias_f}
C {lab_pin.sym} 820 220 0 0 {name=l48 sig_type=std_logic lab=pref}
C {lab_pin.sym} 860 250 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 220 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {10 uA into the fine pump diode} 880 265 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 220 0 0 {name=Noc model=pmos_rvt nfin=9 l=42n}
C {lab_pin.sym} 1280 190 0 0 {name=l53 sig_type=std_logic lab=ibias_c}
C {lab_pin.sym} 1240 220 0 0 {name=l54 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1280 250 0 0 {name=l55 sig_type=std_logic lab=csrc}
C {lab_pin.sym} 1280 220 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {10 uA into the coarse pump diode, one fin more than the fine leg for the 5 mV drop of its switch} 1300 265 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 440 0 0 {name=Nmp model=pmos_rvt nfin=8 l=21n}
C {lab_pin.sym} 20 410 0 0 {name=l59 sig_type=std_logic lab=mtop}
C {lab_pin.sym} -20 440 0 0 {name=l60 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 470 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {divider enable} 40 485 0 0 0.2 0.2 {}
C {res.sym} 420 440 0 0 {name=Rm1 value=15k}
C {lab_pin.sym} 420 410 0 0 {name=l65 sig_type=std_logic lab=mtop}
C {lab_pin.sym} 420 470 0 0 {name=l66 sig_type=std_logic lab=vmid}
T {Thevenin 7.5 kOhm, under 10 kOhm with rscale 1.2} 460 485 0 0 0.2 0.2 {}
C {res.sym} 840 440 0 0 {name=Rm2 value=15k}
C {lab_pin.sym} 840 410 0 0 {name=l69 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 840 470 0 0 {name=l70 sig_type=std_logic lab=mbot}
C {asap7_nfet.sym} 1260 440 0 0 {name=Nmn model=nmos_rvt nfin=8 l=21n}
C {lab_pin.sym} 1280 410 0 0 {name=l72 sig_type=std_logic lab=mbot}
C {lab_pin.sym} 1240 440 0 0 {name=l73 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280 470 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 440 0 1 {name=l75 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 0 660 0 0 {name=Ncp model=pmos_rvt nfin=24 l=21n}
C {lab_pin.sym} 20 630 0 0 {name=l77 sig_type=std_logic lab=ctop}
C {lab_pin.sym} -20 660 0 0 {name=l78 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 690 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 660 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {divider enable, low drop at 117 uA} 40 705 0 0 0.2 0.2 {}
C {res.sym} 420 660 0 0 {name=Rc1 value=2.7k}
C {lab_pin.sym} 420 630 0 0 {name=l83 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 420 690 0 0 {name=l84 sig_type=std_logic lab=vcmid}
T {Thevenin 1.35 kOhm, under 2 kOhm with rscale 1.2} 460 705 0 0 0.2 0.2 {}
C {res.sym} 840 660 0 0 {name=Rc2 value=2.7k}
C {lab_pin.sym} 840 630 0 0 {name=l87 sig_type=std_logic lab=vcmid}
C {lab_pin.sym} 840 690 0 0 {name=l88 sig_type=std_logic lab=cbot}
C {asap7_nfet.sym} 1260 660 0 0 {name=Ncn model=nmos_rvt nfin=24 l=21n}
C {lab_pin.sym} 1280 630 0 0 {name=l90 sig_type=std_logic lab=cbot}
C {lab_pin.sym} 1240 660 0 0 {name=l91 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280 690 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 660 0 1 {name=l93 sig_type=std_logic lab=vss}
C {res.sym} 0 880 0 0 {name=Rkm1 value=1meg}
C {lab_pin.sym} 0 850 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 910 0 0 {name=l96 sig_type=std_logic lab=vmid}
T {holds vmid near mid-rail in standby, so the filter preset gate stays reverse-biased} 40 925 0 0 0.2 0.2 {}
C {res.sym} 420 880 0 0 {name=Rkm2 value=1meg}
C {lab_pin.sym} 420 850 0 0 {name=l99 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 420 910 0 0 {name=l100 sig_type=std_logic lab=vss}
C {res.sym} 840 880 0 0 {name=Rkc1 value=1meg}
C {lab_pin.sym} 840 850 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 910 0 0 {name=l103 sig_type=std_logic lab=vcmid}
T {same for the coarse preset gate, which otherwise leaks onto the held coarse node} 880 925 0 0 0.2 0.2 {}
C {res.sym} 1260 880 0 0 {name=Rkc2 value=1meg}
C {lab_pin.sym} 1260 850 0 0 {name=l106 sig_type=std_logic lab=vcmid}
C {lab_pin.sym} 1260 910 0 0 {name=l107 sig_type=std_logic lab=vss}
C {wire.sym} 0 1150 0 0 {name=CW1}
C {lab_pin.sym} 0 1140 0 0 {name=lw0 sig_type=std_logic lab=cbot}
C {wire.sym} 150 1150 0 0 {name=CW2}
C {lab_pin.sym} 150 1140 0 0 {name=lw1 sig_type=std_logic lab=ctop}
C {wire.sym} 300 1150 0 0 {name=CW3}
C {lab_pin.sym} 300 1140 0 0 {name=lw2 sig_type=std_logic lab=en}
C {wire.sym} 450 1150 0 0 {name=CW4}
C {lab_pin.sym} 450 1140 0 0 {name=lw3 sig_type=std_logic lab=enb}
C {wire.sym} 600 1150 0 0 {name=CW5}
C {lab_pin.sym} 600 1140 0 0 {name=lw4 sig_type=std_logic lab=ibias_c}
C {wire.sym} 750 1150 0 0 {name=CW6}
C {lab_pin.sym} 750 1140 0 0 {name=lw5 sig_type=std_logic lab=ibias_f}
C {wire.sym} 900 1150 0 0 {name=CW7}
C {lab_pin.sym} 900 1140 0 0 {name=lw6 sig_type=std_logic lab=mbot}
C {wire.sym} 1050 1150 0 0 {name=CW8}
C {lab_pin.sym} 1050 1140 0 0 {name=lw7 sig_type=std_logic lab=mtop}
C {wire.sym} 0 1210 0 0 {name=CW9}
C {lab_pin.sym} 0 1200 0 0 {name=lw8 sig_type=std_logic lab=pref}
C {wire.sym} 150 1210 0 0 {name=CW10}
C {lab_pin.sym} 150 1200 0 0 {name=lw9 sig_type=std_logic lab=rref}
C {wire.sym} 300 1210 0 0 {name=CW11}
C {lab_pin.sym} 300 1200 0 0 {name=lw10 sig_type=std_logic lab=vcmid}
C {wire.sym} 450 1210 0 0 {name=CW12}
C {lab_pin.sym} 450 1200 0 0 {name=lw11 sig_type=std_logic lab=vmid}
C {asap7_pfet.sym} 1680 0 0 0 {name=Ncs model=pmos_rvt nfin=18 l=21n}
C {lab_pin.sym} 1700 -30 0 0 {name=l300 sig_type=std_logic lab=csrc}
C {lab_pin.sym} 1660 0 0 0 {name=l301 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 30 0 0 {name=l302 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 1 {name=l303 sig_type=std_logic lab=vdd}
T {always on, matches the gear switch so that the geared current is exactly three times} 1720 45 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1680 220 0 0 {name=Nga model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1700 190 0 0 {name=l304 sig_type=std_logic lab=gearb}
C {lab_pin.sym} 1660 220 0 0 {name=l305 sig_type=std_logic lab=gear}
C {lab_pin.sym} 1700 250 0 0 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 220 0 1 {name=l307 sig_type=std_logic lab=vss}
T {gear inverter} 1720 265 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1680 440 0 0 {name=Ngb model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1700 410 0 0 {name=l308 sig_type=std_logic lab=gearb}
C {lab_pin.sym} 1660 440 0 0 {name=l309 sig_type=std_logic lab=gear}
C {lab_pin.sym} 1700 470 0 0 {name=l310 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 440 0 1 {name=l311 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1680 660 0 0 {name=Ngs model=pmos_rvt nfin=36 l=21n}
C {lab_pin.sym} 1700 630 0 0 {name=l312 sig_type=std_logic lab=gsrc}
C {lab_pin.sym} 1660 660 0 0 {name=l313 sig_type=std_logic lab=gearb}
C {lab_pin.sym} 1700 690 0 0 {name=l314 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 660 0 1 {name=l315 sig_type=std_logic lab=vdd}
T {gear switch at the source, so that it never disturbs pref, which the fine pump shares} 1720 705 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1680 880 0 0 {name=Nog model=pmos_rvt nfin=18 l=42n}
C {lab_pin.sym} 1700 850 0 0 {name=l316 sig_type=std_logic lab=ibias_c}
C {lab_pin.sym} 1660 880 0 0 {name=l317 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1700 910 0 0 {name=l318 sig_type=std_logic lab=gsrc}
C {lab_pin.sym} 1700 880 0 1 {name=l319 sig_type=std_logic lab=vdd}
T {20 uA more into the coarse pump diode while gear is high, three times in all, for the geared margin} 1720 925 0 0 0.2 0.2 {}
C {wire.sym} 600 1210 0 0 {name=CW13}
C {lab_pin.sym} 600 1200 0 0 {name=lw12 sig_type=std_logic lab=gear}
C {wire.sym} 750 1210 0 0 {name=CW14}
C {lab_pin.sym} 750 1200 0 0 {name=lw13 sig_type=std_logic lab=gearb}
C {wire.sym} 900 1210 0 0 {name=CW15}
C {lab_pin.sym} 900 1200 0 0 {name=lw14 sig_type=std_logic lab=gsrc}
C {wire.sym} 1050 1210 0 0 {name=CW16}
C {lab_pin.sym} 1050 1200 0 0 {name=lw15 sig_type=std_logic lab=csrc}
T {============================================================
bias.sch : pump reference currents and mid-rail voltages
============================================================} -400 -160 0 0 0.4 0.4 {}
