* ERMIS junction capacitance of an off transistor
* ==============================================================================
* junction_ac.sp : drain capacitance at 1 GHz, with and without junctions
* ==============================================================================
* tests/test_junction.py writes corner.sp beside this deck and runs it.
* The junction lines are as the device symbols write them.

.include corner.sp

Vvdd  vdd  0  0.7

* ------------------------------------------------------------------------------
* nmos_rvt, off, drain reverse-biased by 0, 0.35 and 0.7 V
* ------------------------------------------------------------------------------
Vn_bare192_0v00       dn_bare192_0v00       0 dc 0.0  ac 1
Nn_bare192_0v00       dn_bare192_0v00       0 0 0 nmos_rvt l=21n nfin=192
Vn_bare192_0v35       dn_bare192_0v35       0 dc 0.35 ac 1
Nn_bare192_0v35       dn_bare192_0v35       0 0 0 nmos_rvt l=21n nfin=192
Vn_bare192_0v70       dn_bare192_0v70       0 dc 0.7  ac 1
Nn_bare192_0v70       dn_bare192_0v70       0 0 0 nmos_rvt l=21n nfin=192
Vn_junction192_0v00   dn_junction192_0v00   0 dc 0.0  ac 1
Nn_junction192_0v00   dn_junction192_0v00   0 0 0 nmos_rvt l=21n nfin=192 asej='192*27n*25n' adej='192*27n*25n' psej='192*27n+50n' pdej='192*27n+50n'
Vn_junction192_0v35   dn_junction192_0v35   0 dc 0.35 ac 1
Nn_junction192_0v35   dn_junction192_0v35   0 0 0 nmos_rvt l=21n nfin=192 asej='192*27n*25n' adej='192*27n*25n' psej='192*27n+50n' pdej='192*27n+50n'
Vn_junction192_0v70   dn_junction192_0v70   0 dc 0.7  ac 1
Nn_junction192_0v70   dn_junction192_0v70   0 0 0 nmos_rvt l=21n nfin=192 asej='192*27n*25n' adej='192*27n*25n' psej='192*27n+50n' pdej='192*27n+50n'
Vn_junction96_0v00    dn_junction96_0v00    0 dc 0.0  ac 1
Nn_junction96_0v00    dn_junction96_0v00    0 0 0 nmos_rvt l=21n nfin=96 asej='96*27n*25n' adej='96*27n*25n' psej='96*27n+50n' pdej='96*27n+50n'
Vn_junction96_0v35    dn_junction96_0v35    0 dc 0.35 ac 1
Nn_junction96_0v35    dn_junction96_0v35    0 0 0 nmos_rvt l=21n nfin=96 asej='96*27n*25n' adej='96*27n*25n' psej='96*27n+50n' pdej='96*27n+50n'
Vn_junction96_0v70    dn_junction96_0v70    0 dc 0.7  ac 1
Nn_junction96_0v70    dn_junction96_0v70    0 0 0 nmos_rvt l=21n nfin=96 asej='96*27n*25n' adej='96*27n*25n' psej='96*27n+50n' pdej='96*27n+50n'

* ------------------------------------------------------------------------------
* pmos_rvt, off, drain reverse-biased by 0, 0.35 and 0.7 V
* ------------------------------------------------------------------------------
Vp_bare192_0v00       dp_bare192_0v00       0 dc 0.7  ac 1
Np_bare192_0v00       dp_bare192_0v00       vdd vdd vdd pmos_rvt l=21n nfin=192
Vp_bare192_0v35       dp_bare192_0v35       0 dc 0.35 ac 1
Np_bare192_0v35       dp_bare192_0v35       vdd vdd vdd pmos_rvt l=21n nfin=192
Vp_bare192_0v70       dp_bare192_0v70       0 dc 0.0  ac 1
Np_bare192_0v70       dp_bare192_0v70       vdd vdd vdd pmos_rvt l=21n nfin=192
Vp_junction192_0v00   dp_junction192_0v00   0 dc 0.7  ac 1
Np_junction192_0v00   dp_junction192_0v00   vdd vdd vdd pmos_rvt l=21n nfin=192 asej='192*27n*25n' adej='192*27n*25n' psej='192*27n+50n' pdej='192*27n+50n'
Vp_junction192_0v35   dp_junction192_0v35   0 dc 0.35 ac 1
Np_junction192_0v35   dp_junction192_0v35   vdd vdd vdd pmos_rvt l=21n nfin=192 asej='192*27n*25n' adej='192*27n*25n' psej='192*27n+50n' pdej='192*27n+50n'
Vp_junction192_0v70   dp_junction192_0v70   0 dc 0.0  ac 1
Np_junction192_0v70   dp_junction192_0v70   vdd vdd vdd pmos_rvt l=21n nfin=192 asej='192*27n*25n' adej='192*27n*25n' psej='192*27n+50n' pdej='192*27n+50n'
Vp_junction96_0v00    dp_junction96_0v00    0 dc 0.7  ac 1
Np_junction96_0v00    dp_junction96_0v00    vdd vdd vdd pmos_rvt l=21n nfin=96 asej='96*27n*25n' adej='96*27n*25n' psej='96*27n+50n' pdej='96*27n+50n'
Vp_junction96_0v35    dp_junction96_0v35    0 dc 0.35 ac 1
Np_junction96_0v35    dp_junction96_0v35    vdd vdd vdd pmos_rvt l=21n nfin=96 asej='96*27n*25n' adej='96*27n*25n' psej='96*27n+50n' pdej='96*27n+50n'
Vp_junction96_0v70    dp_junction96_0v70    0 dc 0.0  ac 1
Np_junction96_0v70    dp_junction96_0v70    vdd vdd vdd pmos_rvt l=21n nfin=96 asej='96*27n*25n' adej='96*27n*25n' psej='96*27n+50n' pdej='96*27n+50n'

.control
ac lin 1 1g 1g
let c_n_bare192_0v00 = -imag(i(vn_bare192_0v00)) / (2 * pi * 1g)
let c_n_bare192_0v35 = -imag(i(vn_bare192_0v35)) / (2 * pi * 1g)
let c_n_bare192_0v70 = -imag(i(vn_bare192_0v70)) / (2 * pi * 1g)
let c_n_junction192_0v00 = -imag(i(vn_junction192_0v00)) / (2 * pi * 1g)
let c_n_junction192_0v35 = -imag(i(vn_junction192_0v35)) / (2 * pi * 1g)
let c_n_junction192_0v70 = -imag(i(vn_junction192_0v70)) / (2 * pi * 1g)
let c_n_junction96_0v00 = -imag(i(vn_junction96_0v00)) / (2 * pi * 1g)
let c_n_junction96_0v35 = -imag(i(vn_junction96_0v35)) / (2 * pi * 1g)
let c_n_junction96_0v70 = -imag(i(vn_junction96_0v70)) / (2 * pi * 1g)
let c_p_bare192_0v00 = -imag(i(vp_bare192_0v00)) / (2 * pi * 1g)
let c_p_bare192_0v35 = -imag(i(vp_bare192_0v35)) / (2 * pi * 1g)
let c_p_bare192_0v70 = -imag(i(vp_bare192_0v70)) / (2 * pi * 1g)
let c_p_junction192_0v00 = -imag(i(vp_junction192_0v00)) / (2 * pi * 1g)
let c_p_junction192_0v35 = -imag(i(vp_junction192_0v35)) / (2 * pi * 1g)
let c_p_junction192_0v70 = -imag(i(vp_junction192_0v70)) / (2 * pi * 1g)
let c_p_junction96_0v00 = -imag(i(vp_junction96_0v00)) / (2 * pi * 1g)
let c_p_junction96_0v35 = -imag(i(vp_junction96_0v35)) / (2 * pi * 1g)
let c_p_junction96_0v70 = -imag(i(vp_junction96_0v70)) / (2 * pi * 1g)
print c_n_bare192_0v00
print c_n_bare192_0v35
print c_n_bare192_0v70
print c_n_junction192_0v00
print c_n_junction192_0v35
print c_n_junction192_0v70
print c_n_junction96_0v00
print c_n_junction96_0v35
print c_n_junction96_0v70
print c_p_bare192_0v00
print c_p_bare192_0v35
print c_p_bare192_0v70
print c_p_junction192_0v00
print c_p_junction192_0v35
print c_p_junction192_0v70
print c_p_junction96_0v00
print c_p_junction96_0v35
print c_p_junction96_0v70
.endc
.end
