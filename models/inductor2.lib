* inductor2: single-pi model ("SiGe bipolar integrated power amplifiers for mobile terminals designed with EM simulation", section 4.2.1) of the kit's octagonal TopMetal2 spiral, as lib/viocomb/passives.tcl
* (doc/passives.rst). Parameters in metres as xschem writes them: w track width, s spacing,
* d inner diameter across the flats, nr_r turns; f0 the frequency of the series R;
* leads=1 keeps the PCell's two feed lines (pins to innermost turn), leads=0 leaves them out.
* shunt=0 leaves the oxide and substrate branches to the netlist that places the model,
* as the project's extraction writes them.
* LA, LB the PCell's pins, sub the substrate under the spiral.
.subckt inductor2 LA LB sub w=2e-6 s=2.1e-6 d=15.48e-6 nr_r=1 f0=30e9 leads=1 shunt=1
* constants: kit ITF sg13g2_typ.itf (TopMetal2, TopMetal1, oxide, TopVia2); substrate resistivity from the SG13G2 Process Specification, section 2.13, over an assumed 20 um depth
.param ind_pi=3.141592653589793 ind_mu0=1.2566370614359173e-6 ind_eps0=8.8541878128e-12
.param ind_t2=3.0e-6 ind_rs2=0.011 ind_h2=15.77e-6 ind_t1=2.0e-6 ind_rs1=0.018 ind_h1=8.97e-6
.param ind_tox12=4.8e-6 ind_er=4.1 ind_rv=1.1
.param ind_rhosub=0.5 ind_ersub=11.9 ind_hsub=20e-6
* geometry (Mohan et al. 1999 for dout, davg, rho; PCell for the leads)
.param ind_dout={d + 2*nr_r*w + 2*(nr_r - 1)*s}
.param ind_davg={(ind_dout + d)/2}
.param ind_rho={(ind_dout - d)/(ind_dout + d)}
.param ind_ring={8*tan(ind_pi/8)*nr_r*ind_davg}
.param ind_lead={leads*(30e-6 + (nr_r - 1)*(w + s) + w/2) + (1 - leads)*1e-9}
.param ind_pitch={nr_r > 2.5 ? 2*(w/sqrt(2) + s/2 + 0.4143*s + 0.02e-6 + 1.5*w + s) : w + s}
.param ind_lt={nr_r > 1.5 ? ind_t1 : ind_t2}
.param ind_lrs={nr_r > 1.5 ? ind_rs1 : ind_rs2}
.param ind_lh={nr_r > 1.5 ? ind_h1 : ind_h2}
.param ind_side={floor((w*1e6 + 0.06)/1.96 - 0.5 + 0.5)}
.param ind_vias={nr_r > 1.5 ? 2*nr_r/(ind_side*ind_side) : 0}
* inductance: current sheet (octagon c1 1.07, c2 2.29, c3 0, c4 0.19) plus the lead pair,
* 2 (self of a bar - mutual of two parallel bars) (Greenhouse 1974)
.param ind_lring={ind_mu0*nr_r*nr_r*ind_davg*1.07/2*(ln(2.29/ind_rho) + 0.19*ind_rho*ind_rho)}
.param ind_q={ind_lead/ind_pitch}
.param ind_lself={ind_mu0*ind_lead/(2*ind_pi)*(ln(2*ind_lead/(w + ind_lt)) + 0.5 + (w + ind_lt)/(3*ind_lead))}
.param ind_lmut={ind_mu0*ind_lead/(2*ind_pi)*(ln(ind_q + sqrt(1 + ind_q*ind_q)) - sqrt(1 + 1/(ind_q*ind_q)) + 1/ind_q)}
.param ind_l={ind_lring + leads*2*(ind_lself - ind_lmut)}
* resistance at f0: sheet resistance over the drawn length, skin depth on both broad faces
.param ind_d2={sqrt(ind_rs2*ind_t2/(ind_pi*f0*ind_mu0))}
.param ind_dl={sqrt(ind_lrs*ind_lt/(ind_pi*f0*ind_mu0))}
.param ind_k2={ind_t2/(2*ind_d2*(1 - exp(-ind_t2/(2*ind_d2))))}
.param ind_kl={ind_lt/(2*ind_dl*(1 - exp(-ind_lt/(2*ind_dl))))}
.param ind_r={ind_rs2*ind_ring/w*ind_k2 + leads*ind_lrs*2*ind_lead/w*ind_kl + ind_vias*ind_rv}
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
ls LA mid {ind_l}
rs mid LB {ind_r}
cs LA LB {ind_cs}
coxa LA suba {shunt*ind_cox + 1e-21}
rsuba suba sub {ind_rsub}
csuba suba sub {ind_csub}
coxb LB subb {shunt*ind_cox + 1e-21}
rsubb subb sub {ind_rsub}
csubb subb sub {ind_csub}
.ends
