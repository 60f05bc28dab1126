* inductor2: single-pi model ("SiGe bipolar integrated power amplifiers for mobile terminals designed with EM simulation", section 4.2.1) of the kit's octagonal TopMetal2 spiral, as lib/viocomb/passives.tcl
* (doc/passives.rst). Parameters in metres as xschem writes them: w track width, s spacing,
* d inner diameter across the flats, nr_r turns (one or two); f0 the frequency of the skin term of R;
* leads=1 keeps the PCell's two feed lines (pins to innermost turn), leads=0 leaves them out.
* shunt=0 leaves the oxide and substrate branches to the netlist that places the model,
* as the project's extraction writes them.
* LA, LB the PCell's pins, sub the substrate under the spiral.
.subckt inductor2 LA LB sub w=2e-6 s=2.1e-6 d=15.48e-6 nr_r=1 f0=30e9 leads=1 shunt=1
* constants: kit ITF sg13g2_typ.itf (TopMetal2, TopMetal1, oxide, TopVia2); substrate resistivity from the SG13G2 Process Specification, section 2.13, over an assumed 20 um depth;
* ind_oct the mutual inductance of a regular octagon's sides over mu0/(2 pi) times its perimeter
.param ind_pi=3.141592653589793 ind_mu0=1.2566370614359173e-6 ind_eps0=8.8541878128e-12
.param ind_t2=3.0e-6 ind_rs2=0.011 ind_h2=15.77e-6 ind_t1=2.0e-6 ind_rs1=0.018 ind_h1=8.97e-6
.param ind_tox12=4.8e-6 ind_er=4.1 ind_rv=1.1
.param ind_rhosub=0.5 ind_ersub=11.9 ind_hsub=20e-6
.param ind_oct=0.51883
* one and two turns only: for any other nr_r the series L is the square root of -1, which stops the run
.param ind_covered={nr_r > 0.5 && nr_r < 2.5 ? 1 : sqrt(-1)}
* geometry (PCell): turn k is d + w + 2k(w + s) across the flats at its centreline; the feed lines start
* at the pins' lower edge, 1 um below their centre, and leave a gap of one pitch in the innermost turn
.param ind_two={nr_r > 1.5 ? 1 : 0}
.param ind_dout={d + 2*nr_r*w + 2*(nr_r - 1)*s}
.param ind_pitch={w + s}
.param ind_c8={8*tan(ind_pi/8)}
.param ind_d0={d + w}
.param ind_d1={d + w + 2*ind_pitch}
.param ind_p0={ind_c8*ind_d0}
.param ind_p1={ind_c8*ind_d1}
.param ind_ring={ind_p0 + ind_two*ind_p1 - ind_pitch}
.param ind_lead={31e-6 + (nr_r - 1)*ind_pitch + w/2}
.param ind_lt={nr_r > 1.5 ? ind_t1 : ind_t2}
.param ind_lrs={nr_r > 1.5 ? ind_rs1 : ind_rs2}
.param ind_lh={nr_r > 1.5 ? ind_h1 : ind_h2}
.param ind_side={floor((w*1e6 + 0.06)/1.96 - 0.5 + 0.5)}
.param ind_vias={nr_r > 1.5 ? 2*nr_r/(ind_side*ind_side) : 0}
* bar self inductance and mutual of two parallel bars (Greenhouse 1974); closed octagon turn of perimeter p
* and two concentric turns g apart; Neumann integral of two filaments in a plane on lines that cross (cosine c)
.func ind_bar(l, wt) {ind_mu0*l/(2*ind_pi)*(ln(2*l/wt) + 0.5 + wt/(3*l))}
.func ind_par(l, p) {ind_mu0*l/(2*ind_pi)*(ln(l/p + sqrt(1 + l*l/(p*p))) - sqrt(1 + p*p/(l*l)) + p/l)}
.func ind_turn(p, wt) {ind_mu0/(2*ind_pi)*(p*(ln(p/wt) - ln(4) + 0.5 + ind_oct) + 8*wt/3)}
.func ind_mut(p, g) {ind_mu0/(2*ind_pi)*p*(ln(p/g) - ln(4) - 1 + ind_oct)}
.func ind_f(s, t, c) {s*ln(t - s*c + sqrt(s*s + t*t - 2*s*t*c)) + t*ln(s - t*c + sqrt(s*s + t*t - 2*s*t*c))}
.func ind_g(z, q) {z*asinh(z/q) - sqrt(z*z + q*q)}
* lead LA (x = -pitch/2, from 0 up to ind_lead) and a side of length a in its plane: inclined (cosine c), its
* line crossing the lead's at yo and the side starting t1 from the crossing; or parallel, q away, from lo to hi
.func ind_cross(yo, t1, a, c) {1e-7*c*(ind_f(ind_lead - yo, t1 + a, c) - ind_f(-yo, t1 + a, c) - ind_f(ind_lead - yo, t1, c) + ind_f(-yo, t1, c))}
.func ind_along(q, lo, hi) {1e-7*(ind_g(hi, q) - ind_g(lo, q) - ind_g(hi - ind_lead, q) + ind_g(lo - ind_lead, q))}
* lead LA and the six sides of each turn that are not square to it: side a, diagonal rise, lower flat at y
.param ind_u={1/sqrt(2)}
.param ind_a0={ind_d0*tan(ind_pi/8)} ind_rise0={ind_a0*ind_u} ind_y0={ind_lead}
.param ind_a1={ind_d1*tan(ind_pi/8)} ind_rise1={ind_a1*ind_u} ind_y1={ind_lead - ind_pitch}
.param ind_ll0={ind_cross(ind_y0 - (ind_a0 - ind_pitch)/2, (ind_a0 - ind_pitch)*ind_u, ind_a0, ind_u)}
.param ind_ul0={ind_cross(ind_y0 + ind_rise0 + ind_a0 + (ind_d0 - ind_pitch)/2, -(ind_d0 - ind_pitch)*ind_u, ind_a0, ind_u)}
.param ind_ur0={ind_cross(ind_y0 + ind_d0 + (ind_a0 + ind_pitch)/2, (ind_a0 + ind_pitch)*ind_u, ind_a0, -ind_u)}
.param ind_lr0={ind_cross(ind_y0 + ind_rise0 - (ind_d0 + ind_pitch)/2, -(ind_d0 + ind_pitch)*ind_u, ind_a0, -ind_u)}
.param ind_left0={ind_along((ind_d0 - ind_pitch)/2, ind_y0 + ind_rise0, ind_y0 + ind_rise0 + ind_a0)}
.param ind_right0={-ind_along((ind_d0 + ind_pitch)/2, ind_y0 + ind_rise0, ind_y0 + ind_rise0 + ind_a0)}
.param ind_ll1={ind_cross(ind_y1 - (ind_a1 - ind_pitch)/2, (ind_a1 - ind_pitch)*ind_u, ind_a1, ind_u)}
.param ind_ul1={ind_cross(ind_y1 + ind_rise1 + ind_a1 + (ind_d1 - ind_pitch)/2, -(ind_d1 - ind_pitch)*ind_u, ind_a1, ind_u)}
.param ind_ur1={ind_cross(ind_y1 + ind_d1 + (ind_a1 + ind_pitch)/2, (ind_a1 + ind_pitch)*ind_u, ind_a1, -ind_u)}
.param ind_lr1={ind_cross(ind_y1 + ind_rise1 - (ind_d1 + ind_pitch)/2, -(ind_d1 + ind_pitch)*ind_u, ind_a1, -ind_u)}
.param ind_left1={ind_along((ind_d1 - ind_pitch)/2, ind_y1 + ind_rise1, ind_y1 + ind_rise1 + ind_a1)}
.param ind_right1={-ind_along((ind_d1 + ind_pitch)/2, ind_y1 + ind_rise1, ind_y1 + ind_rise1 + ind_a1)}
.param ind_lturn0={ind_ll0 + ind_left0 + ind_ul0 + ind_ur0 + ind_right0 + ind_lr0}
.param ind_lturn1={ind_ll1 + ind_left1 + ind_ul1 + ind_ur1 + ind_right1 + ind_lr1}
* inductance at low frequency: the turns and their mutual, less the gap in the innermost turn (its share
* of that turn's flux, twice, less its own), plus the feed-line pair and its coupling to the turns
.param ind_wt={w + ind_t2}
.param ind_m01={ind_mut(sqrt(ind_p0*ind_p1), ind_pitch)}
.param ind_lturns={ind_turn(ind_p0, ind_wt) + ind_two*(ind_turn(ind_p1, ind_wt) + 2*ind_m01)}
.param ind_lgap={2*ind_pitch/ind_p0*(ind_turn(ind_p0, ind_wt) + ind_two*ind_m01) - ind_bar(ind_pitch, ind_wt)}
.param ind_lpair={2*(ind_bar(ind_lead, w + ind_lt) - ind_par(ind_lead, ind_pitch))}
.param ind_lcoupling={4*(ind_lturn0 + ind_two*ind_lturn1)}
.param ind_l={ind_lturns - ind_lgap + leads*(ind_lpair + ind_lcoupling)}
* resistance: sheet resistance over the drawn length (DC), with the skin depth on both broad faces at f0;
* the skin term is r_skin = 2 dR in parallel with l_skin = dR/(pi f0), and l_skin comes out of the series L
.param ind_d2={sqrt(ind_rs2*ind_t2/(ind_pi*f0*ind_mu0))}
.param ind_dl={sqrt(ind_lrs*ind_lt/(ind_pi*f0*ind_mu0))}
.param ind_k2={ind_t2/(2*ind_d2*(1 - exp(-ind_t2/(2*ind_d2))))}
.param ind_kl={ind_lt/(2*ind_dl*(1 - exp(-ind_lt/(2*ind_dl))))}
.param ind_rdc={ind_rs2*ind_ring/w + leads*ind_lrs*2*ind_lead/w + ind_vias*ind_rv}
.param ind_r={ind_rs2*ind_ring/w*ind_k2 + leads*ind_lrs*2*ind_lead/w*ind_kl + ind_vias*ind_rv}
.param ind_rskin={2*(ind_r - ind_rdc)}
.param ind_lskin={(ind_r - ind_rdc)/(ind_pi*f0)}
* capacitance to the substrate (Sakurai and Tamaru 1983), fringe over one turn and one lead
.param ind_plate2={ind_eps0*ind_er*1.15*w/ind_h2}
.param ind_fringe2={ind_eps0*ind_er*2.80*pwr(ind_t2/ind_h2, 0.222)}
.param ind_platel={ind_eps0*ind_er*1.15*w/ind_lh}
.param ind_fringel={ind_eps0*ind_er*2.80*pwr(ind_lt/ind_lh, 0.222)}
.param ind_cox={(ind_plate2*ind_ring + ind_fringe2*ind_ring/nr_r + leads*(ind_platel*2*ind_lead + ind_fringel*ind_lead))/2}
.param ind_area={w*(ind_ring + leads*2*ind_lead)}
.param ind_csub={ind_eps0*ind_ersub*ind_area/2/ind_hsub}
.param ind_rsub={ind_rhosub*ind_hsub/(ind_area/2)}
* across the spiral: underpass overlaps (three w x w a crossing) and the side of the lead pair
.param ind_cs={ind_eps0*ind_er*3*(nr_r - 1)*w*w/ind_tox12 + leads*ind_eps0*ind_er*ind_lt*ind_lead/(ind_pitch - w) + 1e-21}
ls LA mid {ind_covered*(ind_l - ind_lskin)}
rs mid skin {ind_rdc}
rskin skin LB {ind_rskin}
lskin skin LB {ind_lskin}
cs LA LB {ind_cs}
coxa LA suba {shunt*ind_cox + 1e-21}
rsuba suba sub {ind_rsub}
csuba suba sub {ind_csub}
coxb LB subb {shunt*ind_cox + 1e-21}
rsubb subb sub {ind_rsub}
csubb subb sub {ind_csub}
.ends
