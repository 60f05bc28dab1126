* tm2_line: pi model of a straight TopMetal2 line, as lib/viocomb/passives.tcl (doc/passives.rst).
* Parameters in metres: l length, w width; f0 the frequency of the skin term of R.
* a, b the ends of the line, sub the substrate under it.
.subckt tm2_line a b sub l=100e-6 w=10e-6 f0=30e9
* constants: kit ITF sg13g2_typ.itf (TopMetal2 thickness, sheet resistance, height, oxide)
.param tml_pi=3.141592653589793 tml_mu0=1.2566370614359173e-6 tml_eps0=8.8541878128e-12
.param tml_t=3.0e-6 tml_rs=0.011 tml_h=15.77e-6 tml_er=4.1
* partial self inductance of a bar (Greenhouse 1974, eq. 1)
.param tml_l={tml_mu0*l/(2*tml_pi)*(ln(2*l/(w + tml_t)) + 0.5 + (w + tml_t)/(3*l))}
* sheet resistance (DC), with the skin depth on both broad faces at f0; the skin term is
* r_skin = 2 dR in parallel with l_skin = dR/(pi f0), and l_skin comes out of the series L
.param tml_delta={sqrt(tml_rs*tml_t/(tml_pi*f0*tml_mu0))}
.param tml_rdc={tml_rs*l/w}
.param tml_r={tml_rdc*tml_t/(2*tml_delta*(1 - exp(-tml_t/(2*tml_delta))))}
.param tml_rskin={2*(tml_r - tml_rdc)}
.param tml_lskin={(tml_r - tml_rdc)/(tml_pi*f0)}
* capacitance to the substrate, plate and fringe (Sakurai and Tamaru 1983), half at each end
.param tml_c={tml_eps0*tml_er*(1.15*w/tml_h + 2.80*pwr(tml_t/tml_h, 0.222))*l/2}
ll a mid {tml_l - tml_lskin}
rl mid skin {tml_rdc}
rskin skin b {tml_rskin}
lskin skin b {tml_lskin}
ca a sub {tml_c}
cb b sub {tml_c}
.ends
