v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p2 lab=in}
C {ipin.sym} -400 120 0 0 {name=p3 lab=en}
C {opin.sym} -400 160 0 0 {name=p4 lab=out}
C {asap7_nfet.sym} 0 0 0 0 {name=Nclkb_n model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 -30 0 0 {name=l12 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l13 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l15 sig_type=std_logic lab=vss}
T {2 fins: light load on the ring output} 40 45 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 0 0 0 {name=Nclkb_p model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 440 -30 0 0 {name=l18 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 400 0 0 0 {name=l19 sig_type=std_logic lab=in}
C {lab_pin.sym} 440 30 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 0 0 0 {name=Nclk_n model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 860 -30 0 0 {name=l23 sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 0 0 0 {name=l24 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 860 30 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l26 sig_type=std_logic lab=vss}
T {3 fins: drives five latches and the gate} 880 45 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 0 0 0 {name=Nclk_p model=pmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 1280 -30 0 0 {name=l29 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1240 0 0 0 {name=l30 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1280 30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 220 0 0 {name=Nenable_n model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 190 0 0 {name=l34 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 220 0 0 {name=l35 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 250 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l37 sig_type=std_logic lab=vss}
T {input inverter, so the gate latch output is true} 40 265 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 220 0 0 {name=Nenable_p model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 440 190 0 0 {name=l40 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 400 220 0 0 {name=l41 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 250 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 220 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 220 0 0 {name=Nff1_m_tg_n model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 860 190 0 0 {name=l45 sig_type=std_logic lab=ff1_mx}
C {lab_pin.sym} 820 220 0 0 {name=l46 sig_type=std_logic lab=clk}
C {lab_pin.sym} 860 250 0 0 {name=l47 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 860 220 0 1 {name=l48 sig_type=std_logic lab=vss}
T {minimum size, open while in is high} 880 265 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 220 0 0 {name=Nff1_m_tg_p model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 190 0 0 {name=l51 sig_type=std_logic lab=ff1_mx}
C {lab_pin.sym} 1240 220 0 0 {name=l52 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1280 250 0 0 {name=l53 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1280 220 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 440 0 0 {name=Nff1_m_inv_n model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 410 0 0 {name=l56 sig_type=std_logic lab=ff1_mb}
C {lab_pin.sym} -20 440 0 0 {name=l57 sig_type=std_logic lab=ff1_mx}
C {lab_pin.sym} 20 470 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l59 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 420 440 0 0 {name=Nff1_m_inv_p model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 440 410 0 0 {name=l61 sig_type=std_logic lab=ff1_mb}
C {lab_pin.sym} 400 440 0 0 {name=l62 sig_type=std_logic lab=ff1_mx}
C {lab_pin.sym} 440 470 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 440 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 840 440 0 0 {name=Nff1_m_fb_pd model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 860 410 0 0 {name=l66 sig_type=std_logic lab=ff1_m_fu}
C {lab_pin.sym} 820 440 0 0 {name=l67 sig_type=std_logic lab=ff1_mb}
C {lab_pin.sym} 860 470 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 440 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {keeper, off while transparent} 880 485 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 440 0 0 {name=Nff1_m_fb_pc model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 410 0 0 {name=l72 sig_type=std_logic lab=ff1_mx}
C {lab_pin.sym} 1240 440 0 0 {name=l73 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1280 470 0 0 {name=l74 sig_type=std_logic lab=ff1_m_fu}
C {lab_pin.sym} 1280 440 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 660 0 0 {name=Nff1_m_fb_nc model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 630 0 0 {name=l77 sig_type=std_logic lab=ff1_mx}
C {lab_pin.sym} -20 660 0 0 {name=l78 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 690 0 0 {name=l79 sig_type=std_logic lab=ff1_m_fd}
C {lab_pin.sym} 20 660 0 1 {name=l80 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 420 660 0 0 {name=Nff1_m_fb_nd model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 440 630 0 0 {name=l82 sig_type=std_logic lab=ff1_m_fd}
C {lab_pin.sym} 400 660 0 0 {name=l83 sig_type=std_logic lab=ff1_mb}
C {lab_pin.sym} 440 690 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 660 0 1 {name=l85 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 840 660 0 0 {name=Nff1_s_tg_n model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 860 630 0 0 {name=l87 sig_type=std_logic lab=ff1_sx}
C {lab_pin.sym} 820 660 0 0 {name=l88 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 860 690 0 0 {name=l89 sig_type=std_logic lab=ff1_mb}
C {lab_pin.sym} 860 660 0 1 {name=l90 sig_type=std_logic lab=vss}
T {minimum size, open while in is low} 880 705 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 660 0 0 {name=Nff1_s_tg_p model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 630 0 0 {name=l93 sig_type=std_logic lab=ff1_sx}
C {lab_pin.sym} 1240 660 0 0 {name=l94 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1280 690 0 0 {name=l95 sig_type=std_logic lab=ff1_mb}
C {lab_pin.sym} 1280 660 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 880 0 0 {name=Nff1_s_inv_n model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 850 0 0 {name=l98 sig_type=std_logic lab=ff1_q}
C {lab_pin.sym} -20 880 0 0 {name=l99 sig_type=std_logic lab=ff1_sx}
C {lab_pin.sym} 20 910 0 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l101 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 420 880 0 0 {name=Nff1_s_inv_p model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 440 850 0 0 {name=l103 sig_type=std_logic lab=ff1_q}
C {lab_pin.sym} 400 880 0 0 {name=l104 sig_type=std_logic lab=ff1_sx}
C {lab_pin.sym} 440 910 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 880 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 840 880 0 0 {name=Nff1_s_fb_pd model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 860 850 0 0 {name=l108 sig_type=std_logic lab=ff1_s_fu}
C {lab_pin.sym} 820 880 0 0 {name=l109 sig_type=std_logic lab=ff1_q}
C {lab_pin.sym} 860 910 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 880 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {keeper, off while transparent} 880 925 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 880 0 0 {name=Nff1_s_fb_pc model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 850 0 0 {name=l114 sig_type=std_logic lab=ff1_sx}
C {lab_pin.sym} 1240 880 0 0 {name=l115 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1280 910 0 0 {name=l116 sig_type=std_logic lab=ff1_s_fu}
C {lab_pin.sym} 1280 880 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 1100 0 0 {name=Nff1_s_fb_nc model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 1070 0 0 {name=l119 sig_type=std_logic lab=ff1_sx}
C {lab_pin.sym} -20 1100 0 0 {name=l120 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 1130 0 0 {name=l121 sig_type=std_logic lab=ff1_s_fd}
C {lab_pin.sym} 20 1100 0 1 {name=l122 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 420 1100 0 0 {name=Nff1_s_fb_nd model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 440 1070 0 0 {name=l124 sig_type=std_logic lab=ff1_s_fd}
C {lab_pin.sym} 400 1100 0 0 {name=l125 sig_type=std_logic lab=ff1_q}
C {lab_pin.sym} 440 1130 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1100 0 1 {name=l127 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 840 1100 0 0 {name=Nff2_m_tg_n model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 860 1070 0 0 {name=l129 sig_type=std_logic lab=ff2_mx}
C {lab_pin.sym} 820 1100 0 0 {name=l130 sig_type=std_logic lab=clk}
C {lab_pin.sym} 860 1130 0 0 {name=l131 sig_type=std_logic lab=ff1_q}
C {lab_pin.sym} 860 1100 0 1 {name=l132 sig_type=std_logic lab=vss}
T {second flip-flop, same as the first} 880 1145 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 1100 0 0 {name=Nff2_m_tg_p model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 1070 0 0 {name=l135 sig_type=std_logic lab=ff2_mx}
C {lab_pin.sym} 1240 1100 0 0 {name=l136 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1280 1130 0 0 {name=l137 sig_type=std_logic lab=ff1_q}
C {lab_pin.sym} 1280 1100 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 1320 0 0 {name=Nff2_m_inv_n model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 1290 0 0 {name=l140 sig_type=std_logic lab=ff2_mb}
C {lab_pin.sym} -20 1320 0 0 {name=l141 sig_type=std_logic lab=ff2_mx}
C {lab_pin.sym} 20 1350 0 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1320 0 1 {name=l143 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 420 1320 0 0 {name=Nff2_m_inv_p model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 440 1290 0 0 {name=l145 sig_type=std_logic lab=ff2_mb}
C {lab_pin.sym} 400 1320 0 0 {name=l146 sig_type=std_logic lab=ff2_mx}
C {lab_pin.sym} 440 1350 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1320 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 840 1320 0 0 {name=Nff2_m_fb_pd model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 860 1290 0 0 {name=l150 sig_type=std_logic lab=ff2_m_fu}
C {lab_pin.sym} 820 1320 0 0 {name=l151 sig_type=std_logic lab=ff2_mb}
C {lab_pin.sym} 860 1350 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1320 0 1 {name=l153 sig_type=std_logic lab=vdd}
T {keeper, off while transparent} 880 1365 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 1320 0 0 {name=Nff2_m_fb_pc model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 1290 0 0 {name=l156 sig_type=std_logic lab=ff2_mx}
C {lab_pin.sym} 1240 1320 0 0 {name=l157 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1280 1350 0 0 {name=l158 sig_type=std_logic lab=ff2_m_fu}
C {lab_pin.sym} 1280 1320 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 1540 0 0 {name=Nff2_m_fb_nc model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 1510 0 0 {name=l161 sig_type=std_logic lab=ff2_mx}
C {lab_pin.sym} -20 1540 0 0 {name=l162 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 1570 0 0 {name=l163 sig_type=std_logic lab=ff2_m_fd}
C {lab_pin.sym} 20 1540 0 1 {name=l164 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 420 1540 0 0 {name=Nff2_m_fb_nd model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 440 1510 0 0 {name=l166 sig_type=std_logic lab=ff2_m_fd}
C {lab_pin.sym} 400 1540 0 0 {name=l167 sig_type=std_logic lab=ff2_mb}
C {lab_pin.sym} 440 1570 0 0 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1540 0 1 {name=l169 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 840 1540 0 0 {name=Nff2_s_tg_n model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 860 1510 0 0 {name=l171 sig_type=std_logic lab=ff2_sx}
C {lab_pin.sym} 820 1540 0 0 {name=l172 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 860 1570 0 0 {name=l173 sig_type=std_logic lab=ff2_mb}
C {lab_pin.sym} 860 1540 0 1 {name=l174 sig_type=std_logic lab=vss}
T {2 fins lvt: half-cycle path to the gate, 37 ps setup at ss} 880 1585 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 1540 0 0 {name=Nff2_s_tg_p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1280 1510 0 0 {name=l177 sig_type=std_logic lab=ff2_sx}
C {lab_pin.sym} 1240 1540 0 0 {name=l178 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1280 1570 0 0 {name=l179 sig_type=std_logic lab=ff2_mb}
C {lab_pin.sym} 1280 1540 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 1760 0 0 {name=Nff2_s_inv_n model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 1730 0 0 {name=l182 sig_type=std_logic lab=ff2_q}
C {lab_pin.sym} -20 1760 0 0 {name=l183 sig_type=std_logic lab=ff2_sx}
C {lab_pin.sym} 20 1790 0 0 {name=l184 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l185 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 420 1760 0 0 {name=Nff2_s_inv_p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 440 1730 0 0 {name=l187 sig_type=std_logic lab=ff2_q}
C {lab_pin.sym} 400 1760 0 0 {name=l188 sig_type=std_logic lab=ff2_sx}
C {lab_pin.sym} 440 1790 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1760 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 840 1760 0 0 {name=Nff2_s_fb_pd model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 860 1730 0 0 {name=l192 sig_type=std_logic lab=ff2_s_fu}
C {lab_pin.sym} 820 1760 0 0 {name=l193 sig_type=std_logic lab=ff2_q}
C {lab_pin.sym} 860 1790 0 0 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1760 0 1 {name=l195 sig_type=std_logic lab=vdd}
T {keeper, off while transparent} 880 1805 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 1760 0 0 {name=Nff2_s_fb_pc model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 1730 0 0 {name=l198 sig_type=std_logic lab=ff2_sx}
C {lab_pin.sym} 1240 1760 0 0 {name=l199 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1280 1790 0 0 {name=l200 sig_type=std_logic lab=ff2_s_fu}
C {lab_pin.sym} 1280 1760 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 1980 0 0 {name=Nff2_s_fb_nc model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 1950 0 0 {name=l203 sig_type=std_logic lab=ff2_sx}
C {lab_pin.sym} -20 1980 0 0 {name=l204 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 2010 0 0 {name=l205 sig_type=std_logic lab=ff2_s_fd}
C {lab_pin.sym} 20 1980 0 1 {name=l206 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 420 1980 0 0 {name=Nff2_s_fb_nd model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 440 1950 0 0 {name=l208 sig_type=std_logic lab=ff2_s_fd}
C {lab_pin.sym} 400 1980 0 0 {name=l209 sig_type=std_logic lab=ff2_q}
C {lab_pin.sym} 440 2010 0 0 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1980 0 1 {name=l211 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 840 1980 0 0 {name=Ngate_tg_n model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 860 1950 0 0 {name=l213 sig_type=std_logic lab=gate_x}
C {lab_pin.sym} 820 1980 0 0 {name=l214 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 860 2010 0 0 {name=l215 sig_type=std_logic lab=ff2_q}
C {lab_pin.sym} 860 1980 0 1 {name=l216 sig_type=std_logic lab=vss}
T {gate latch, 2 fins lvt for the same path} 880 2025 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 1980 0 0 {name=Ngate_tg_p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1280 1950 0 0 {name=l219 sig_type=std_logic lab=gate_x}
C {lab_pin.sym} 1240 1980 0 0 {name=l220 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1280 2010 0 0 {name=l221 sig_type=std_logic lab=ff2_q}
C {lab_pin.sym} 1280 1980 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 2200 0 0 {name=Ngate_inv_n model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 2170 0 0 {name=l224 sig_type=std_logic lab=gate}
C {lab_pin.sym} -20 2200 0 0 {name=l225 sig_type=std_logic lab=gate_x}
C {lab_pin.sym} 20 2230 0 0 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l227 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 420 2200 0 0 {name=Ngate_inv_p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 440 2170 0 0 {name=l229 sig_type=std_logic lab=gate}
C {lab_pin.sym} 400 2200 0 0 {name=l230 sig_type=std_logic lab=gate_x}
C {lab_pin.sym} 440 2230 0 0 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2200 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 840 2200 0 0 {name=Ngate_fb_pd model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 860 2170 0 0 {name=l234 sig_type=std_logic lab=gate_fu}
C {lab_pin.sym} 820 2200 0 0 {name=l235 sig_type=std_logic lab=gate}
C {lab_pin.sym} 860 2230 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 2200 0 1 {name=l237 sig_type=std_logic lab=vdd}
T {keeper, off while transparent} 880 2245 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 2200 0 0 {name=Ngate_fb_pc model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1280 2170 0 0 {name=l240 sig_type=std_logic lab=gate_x}
C {lab_pin.sym} 1240 2200 0 0 {name=l241 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1280 2230 0 0 {name=l242 sig_type=std_logic lab=gate_fu}
C {lab_pin.sym} 1280 2200 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 2420 0 0 {name=Ngate_fb_nc model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 2390 0 0 {name=l245 sig_type=std_logic lab=gate_x}
C {lab_pin.sym} -20 2420 0 0 {name=l246 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 2450 0 0 {name=l247 sig_type=std_logic lab=gate_fd}
C {lab_pin.sym} 20 2420 0 1 {name=l248 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 420 2420 0 0 {name=Ngate_fb_nd model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 440 2390 0 0 {name=l250 sig_type=std_logic lab=gate_fd}
C {lab_pin.sym} 400 2420 0 0 {name=l251 sig_type=std_logic lab=gate}
C {lab_pin.sym} 440 2450 0 0 {name=l252 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2420 0 1 {name=l253 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 840 2420 0 0 {name=Nnand_na model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 860 2390 0 0 {name=l255 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 820 2420 0 0 {name=l256 sig_type=std_logic lab=clk}
C {lab_pin.sym} 860 2450 0 0 {name=l257 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 860 2420 0 1 {name=l258 sig_type=std_logic lab=vss}
T {series pair 3 fins, clock at the output end} 880 2465 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1260 2420 0 0 {name=Nnand_ng model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 1280 2390 0 0 {name=l261 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 1240 2420 0 0 {name=l262 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1280 2450 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2420 0 1 {name=l264 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 0 2640 0 0 {name=Nnand_pa model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 2610 0 0 {name=l266 sig_type=std_logic lab=out_b}
C {lab_pin.sym} -20 2640 0 0 {name=l267 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 2670 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2640 0 1 {name=l269 sig_type=std_logic lab=vdd}
T {parallel pair 2 fins} 40 2685 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 420 2640 0 0 {name=Nnand_pg model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 440 2610 0 0 {name=l272 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 400 2640 0 0 {name=l273 sig_type=std_logic lab=gate}
C {lab_pin.sym} 440 2670 0 0 {name=l274 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2640 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 2640 0 0 {name=Ndrive1_n model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 860 2610 0 0 {name=l277 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 820 2640 0 0 {name=l278 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 860 2670 0 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2640 0 1 {name=l280 sig_type=std_logic lab=vss}
T {taper about 3 per stage} 880 2685 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 2640 0 0 {name=Ndrive1_p model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1280 2610 0 0 {name=l283 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 1240 2640 0 0 {name=l284 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1280 2670 0 0 {name=l285 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2640 0 1 {name=l286 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 0 2860 0 0 {name=Ndrive2_n model=nmos_rvt nfin=12 l=21n}
C {lab_pin.sym} 20 2830 0 0 {name=l288 sig_type=std_logic lab=drive2}
C {lab_pin.sym} -20 2860 0 0 {name=l289 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 20 2890 0 0 {name=l290 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2860 0 1 {name=l291 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 420 2860 0 0 {name=Ndrive2_p model=pmos_rvt nfin=12 l=21n}
C {lab_pin.sym} 440 2830 0 0 {name=l293 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 400 2860 0 0 {name=l294 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 440 2890 0 0 {name=l295 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2860 0 1 {name=l296 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 2860 0 0 {name=Ndrive3_n model=nmos_rvt nfin=36 l=21n}
C {lab_pin.sym} 860 2830 0 0 {name=l298 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 2860 0 0 {name=l299 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 860 2890 0 0 {name=l300 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2860 0 1 {name=l301 sig_type=std_logic lab=vss}
T {36 fins: 20 to 80 percent edge near 20 ps into 24 fF at ss} 880 2905 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1260 2860 0 0 {name=Ndrive3_p model=pmos_rvt nfin=36 l=21n}
C {lab_pin.sym} 1280 2830 0 0 {name=l304 sig_type=std_logic lab=out}
C {lab_pin.sym} 1240 2860 0 0 {name=l305 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 1280 2890 0 0 {name=l306 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2860 0 1 {name=l307 sig_type=std_logic lab=vdd}
C {wire.sym} 0 3130 0 0 {name=CW1}
C {lab_pin.sym} 0 3120 0 0 {name=lw0 sig_type=std_logic lab=clk}
C {wire.sym} 150 3130 0 0 {name=CW2}
C {lab_pin.sym} 150 3120 0 0 {name=lw1 sig_type=std_logic lab=clkb}
C {wire.sym} 300 3130 0 0 {name=CW3}
C {lab_pin.sym} 300 3120 0 0 {name=lw2 sig_type=std_logic lab=drive1}
C {wire.sym} 450 3130 0 0 {name=CW4}
C {lab_pin.sym} 450 3120 0 0 {name=lw3 sig_type=std_logic lab=drive2}
C {wire.sym} 600 3130 0 0 {name=CW5}
C {lab_pin.sym} 600 3120 0 0 {name=lw4 sig_type=std_logic lab=en}
C {wire.sym} 750 3130 0 0 {name=CW6}
C {lab_pin.sym} 750 3120 0 0 {name=lw5 sig_type=std_logic lab=en_b}
C {wire.sym} 900 3130 0 0 {name=CW7}
C {lab_pin.sym} 900 3120 0 0 {name=lw6 sig_type=std_logic lab=ff1_m_fd}
C {wire.sym} 1050 3130 0 0 {name=CW8}
C {lab_pin.sym} 1050 3120 0 0 {name=lw7 sig_type=std_logic lab=ff1_m_fu}
C {wire.sym} 0 3190 0 0 {name=CW9}
C {lab_pin.sym} 0 3180 0 0 {name=lw8 sig_type=std_logic lab=ff1_mb}
C {wire.sym} 150 3190 0 0 {name=CW10}
C {lab_pin.sym} 150 3180 0 0 {name=lw9 sig_type=std_logic lab=ff1_mx}
C {wire.sym} 300 3190 0 0 {name=CW11}
C {lab_pin.sym} 300 3180 0 0 {name=lw10 sig_type=std_logic lab=ff1_q}
C {wire.sym} 450 3190 0 0 {name=CW12}
C {lab_pin.sym} 450 3180 0 0 {name=lw11 sig_type=std_logic lab=ff1_s_fd}
C {wire.sym} 600 3190 0 0 {name=CW13}
C {lab_pin.sym} 600 3180 0 0 {name=lw12 sig_type=std_logic lab=ff1_s_fu}
C {wire.sym} 750 3190 0 0 {name=CW14}
C {lab_pin.sym} 750 3180 0 0 {name=lw13 sig_type=std_logic lab=ff1_sx}
C {wire.sym} 900 3190 0 0 {name=CW15}
C {lab_pin.sym} 900 3180 0 0 {name=lw14 sig_type=std_logic lab=ff2_m_fd}
C {wire.sym} 1050 3190 0 0 {name=CW16}
C {lab_pin.sym} 1050 3180 0 0 {name=lw15 sig_type=std_logic lab=ff2_m_fu}
C {wire.sym} 0 3250 0 0 {name=CW17}
C {lab_pin.sym} 0 3240 0 0 {name=lw16 sig_type=std_logic lab=ff2_mb}
C {wire.sym} 150 3250 0 0 {name=CW18}
C {lab_pin.sym} 150 3240 0 0 {name=lw17 sig_type=std_logic lab=ff2_mx}
C {wire.sym} 300 3250 0 0 {name=CW19}
C {lab_pin.sym} 300 3240 0 0 {name=lw18 sig_type=std_logic lab=ff2_q}
C {wire.sym} 450 3250 0 0 {name=CW20}
C {lab_pin.sym} 450 3240 0 0 {name=lw19 sig_type=std_logic lab=ff2_s_fd}
C {wire.sym} 600 3250 0 0 {name=CW21}
C {lab_pin.sym} 600 3240 0 0 {name=lw20 sig_type=std_logic lab=ff2_s_fu}
C {wire.sym} 750 3250 0 0 {name=CW22}
C {lab_pin.sym} 750 3240 0 0 {name=lw21 sig_type=std_logic lab=ff2_sx}
C {wire.sym} 900 3250 0 0 {name=CW23}
C {lab_pin.sym} 900 3240 0 0 {name=lw22 sig_type=std_logic lab=gate}
C {wire.sym} 1050 3250 0 0 {name=CW24}
C {lab_pin.sym} 1050 3240 0 0 {name=lw23 sig_type=std_logic lab=gate_fd}
C {wire.sym} 0 3310 0 0 {name=CW25}
C {lab_pin.sym} 0 3300 0 0 {name=lw24 sig_type=std_logic lab=gate_fu}
C {wire.sym} 150 3310 0 0 {name=CW26}
C {lab_pin.sym} 150 3300 0 0 {name=lw25 sig_type=std_logic lab=gate_x}
C {wire.sym} 300 3310 0 0 {name=CW27}
C {lab_pin.sym} 300 3300 0 0 {name=lw26 sig_type=std_logic lab=in}
C {wire.sym} 450 3310 0 0 {name=CW28}
C {lab_pin.sym} 450 3300 0 0 {name=lw27 sig_type=std_logic lab=nand_mid}
C {wire.sym} 600 3310 0 0 {name=CW29}
C {lab_pin.sym} 600 3300 0 0 {name=lw28 sig_type=std_logic lab=out}
C {wire.sym} 750 3310 0 0 {name=CW30}
C {lab_pin.sym} 750 3300 0 0 {name=lw29 sig_type=std_logic lab=out_b}
T {============================================================
outbuf.sch : clock output buffer with glitch-free enable
============================================================} -400 -260 0 0 0.4 0.4 {}
T {en is sampled on the falling edge of in by two flip-flops and then passes a latch that is open while in is low.} -400 3400 0 0 0.25 0.25 {}
T {The gate output can change only while in is low, so out starts and stops on whole pulses.} -400 3430 0 0 0.25 0.25 {}
