v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p2 lab=hold}
C {ipin.sym} -400 120 0 0 {name=p3 lab=preset}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vmid}
C {iopin.sym} -400 200 0 0 {name=p5 lab=fine}
C {iopin.sym} -400 240 0 0 {name=p6 lab=coarse}
C {cap.sym} 0 0 0 0 {name=C2 value=0.15p}
C {lab_pin.sym} 0 -30 0 0 {name=l14 sig_type=std_logic lab=fine}
C {lab_pin.sym} 0 30 0 0 {name=l15 sig_type=std_logic lab=vss}
T {C1/C2 of 45 for phase margin at ff} 40 45 0 0 0.2 0.2 {}
C {res.sym} 420 0 0 0 {name=R1 value=22k}
C {lab_pin.sym} 420 -30 0 0 {name=l18 sig_type=std_logic lab=fine}
C {lab_pin.sym} 420 30 0 0 {name=l19 sig_type=std_logic lab=zero}
T {zero near 1.1 MHz} 460 45 0 0 0.2 0.2 {}
C {cap.sym} 840 0 0 0 {name=C1 value=6.75p}
C {lab_pin.sym} 840 -30 0 0 {name=l22 sig_type=std_logic lab=zero}
C {lab_pin.sym} 840 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1260 0 0 0 {name=Nha model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 -30 0 0 {name=l25 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1240 0 0 0 {name=l26 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1280 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {hold inverter} 1300 45 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 220 0 0 {name=Nhb model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 190 0 0 {name=l31 sig_type=std_logic lab=holdb}
C {lab_pin.sym} -20 220 0 0 {name=l32 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 250 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 220 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 420 220 0 0 {name=Nhp model=pmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 440 190 0 0 {name=l36 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 400 220 0 0 {name=l37 sig_type=std_logic lab=hold}
C {lab_pin.sym} 440 250 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 220 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {long channel for low hold leakage} 460 265 0 0 0.2 0.2 {}
C {res.sym} 840 220 0 0 {name=Rd1 value=300k}
C {lab_pin.sym} 840 190 0 0 {name=l42 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 840 250 0 0 {name=l43 sig_type=std_logic lab=fine}
T {Thevenin 150 kOhm at vdd/2, about 100 kOhm with the ring attenuator} 880 265 0 0 0.2 0.2 {}
C {res.sym} 1260 220 0 0 {name=Rd2 value=300k}
C {lab_pin.sym} 1260 190 0 0 {name=l46 sig_type=std_logic lab=fine}
C {lab_pin.sym} 1260 250 0 0 {name=l47 sig_type=std_logic lab=dbot}
C {asap7_nfet.sym} 0 440 0 0 {name=Nhn model=nmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 20 410 0 0 {name=l49 sig_type=std_logic lab=dbot}
C {lab_pin.sym} -20 440 0 0 {name=l50 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 20 470 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l52 sig_type=std_logic lab=vss}
T {long channel for low hold leakage} 40 485 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 420 440 0 0 {name=Nqa model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 440 410 0 0 {name=l55 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 400 440 0 0 {name=l56 sig_type=std_logic lab=preset}
C {lab_pin.sym} 440 470 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 440 0 1 {name=l58 sig_type=std_logic lab=vss}
T {preset inverter} 460 485 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 840 440 0 0 {name=Nqb model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 860 410 0 0 {name=l61 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 820 440 0 0 {name=l62 sig_type=std_logic lab=preset}
C {lab_pin.sym} 860 470 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 440 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1260 440 0 0 {name=Nqn model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1280 410 0 0 {name=l66 sig_type=std_logic lab=fine}
C {lab_pin.sym} 1240 440 0 0 {name=l67 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1280 470 0 0 {name=l68 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1280 440 0 1 {name=l69 sig_type=std_logic lab=vss}
T {transmission gate, about 5 kOhm} 1300 485 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 660 0 0 {name=Nqp model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 20 630 0 0 {name=l72 sig_type=std_logic lab=fine}
C {lab_pin.sym} -20 660 0 0 {name=l73 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 20 690 0 0 {name=l74 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 20 660 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {cap.sym} 420 660 0 0 {name=Cc value=20p}
C {lab_pin.sym} 420 630 0 0 {name=l77 sig_type=std_logic lab=coarse}
C {lab_pin.sym} 420 690 0 0 {name=l78 sig_type=std_logic lab=vss}
T {20 pF keeps the coarse path weak enough for phase margin with R and C 20% low. The pull-in gear restores the centring speed that cold start needs} 460 705 0 0 0.2 0.2 {}
C {wire.sym} 0 930 0 0 {name=CW1}
C {lab_pin.sym} 0 920 0 0 {name=lw0 sig_type=std_logic lab=coarse}
C {wire.sym} 150 930 0 0 {name=CW2}
C {lab_pin.sym} 150 920 0 0 {name=lw1 sig_type=std_logic lab=dbot}
C {wire.sym} 300 930 0 0 {name=CW3}
C {lab_pin.sym} 300 920 0 0 {name=lw2 sig_type=std_logic lab=dtop}
C {wire.sym} 450 930 0 0 {name=CW4}
C {lab_pin.sym} 450 920 0 0 {name=lw3 sig_type=std_logic lab=fine}
C {wire.sym} 600 930 0 0 {name=CW5}
C {lab_pin.sym} 600 920 0 0 {name=lw4 sig_type=std_logic lab=hold}
C {wire.sym} 750 930 0 0 {name=CW6}
C {lab_pin.sym} 750 920 0 0 {name=lw5 sig_type=std_logic lab=holdb}
C {wire.sym} 900 930 0 0 {name=CW7}
C {lab_pin.sym} 900 920 0 0 {name=lw6 sig_type=std_logic lab=preset}
C {wire.sym} 1050 930 0 0 {name=CW8}
C {lab_pin.sym} 1050 920 0 0 {name=lw7 sig_type=std_logic lab=presetb}
C {wire.sym} 0 990 0 0 {name=CW9}
C {lab_pin.sym} 0 980 0 0 {name=lw8 sig_type=std_logic lab=vmid}
C {wire.sym} 150 990 0 0 {name=CW10}
C {lab_pin.sym} 150 980 0 0 {name=lw9 sig_type=std_logic lab=zero}
T {============================================================
filter.sch : fine loop filter, Vmid divider and coarse capacitor
============================================================} -400 -160 0 0 0.4 0.4 {}
