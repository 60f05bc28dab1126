Passives: inductor2 and tm2_line
================================

The driver's spirals are the kit's ``inductor2`` PCell (octagonal, TopMetal2, TopMetal1 underpass and feed lines above one turn) and its splitter and combiner branches are straight TopMetal2 lines. No field solver is installed, Magic does not extract inductor2 and the kit has no inductor model, so both get the project's own lumped models. ``lib/viocomb/passives.tcl`` (``package require viocomb::passives``) computes them; ``models/inductor2.lib`` and ``models/tm2_line.lib`` carry the same expressions as ngspice ``.param`` lines, and tests hold the two to each other element by element.

Models
------

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports
     - Parameters (metres)
   * - ``inductor2``
     - LA LB sub
     - w, s, d (inner diameter across the flats), nr_r (1 or 2); f0 = 30e9 (frequency at which R takes its skin-effect value); leads = 1 (0 leaves out the PCell's feed lines); shunt = 1 (0 leaves the oxide and substrate branches to the netlist that places the model, as the project's extraction writes them)
   * - ``tm2_line``
     - a b sub
     - l, w; f0 = 30e9

``inductor2`` is the single pi of "SiGe bipolar integrated power amplifiers for mobile terminals designed with EM simulation" (section 4.2.1, Figure 4.19), with the series R split into its DC value and a skin branch:

.. list-table::
   :header-rows: 1

   * - Element
     - Between
     - Value
   * - ls
     - LA, mid
     - L at low frequency less l_skin
   * - rs
     - mid, skin
     - R(dc): sheet resistance over the drawn length, plus TopVia2 arrays
   * - rskin, lskin
     - skin, LB, in parallel
     - the skin term of R, which adds R(f0) - R(dc) at f0 and nothing at DC
   * - cs
     - LA, LB
     - underpass overlaps and the side capacitance of the feed-line pair
   * - coxa, coxb
     - LA, suba and LB, subb
     - half the track's capacitance to the substrate each
   * - rsuba, csuba and rsubb, csubb
     - suba, sub and subb, sub
     - substrate under half the track each, in parallel

``tm2_line`` is the bar's L less l_skin in series with R(dc) and the same skin branch, with half the line's capacitance to sub at each end. Its symbol ``cells/tm2_line.sym`` has two pins; the substrate net is the instance attribute ``sub`` (default ``vss``, as the cells tie their bodies). The symbol carries ``lvs_ignore=short``: netlisted with xschem's Tcl variable ``lvs_ignore`` set to 1 the instance is left out and its two nets become one, as the drawn line is one net for LVS; without it (the design netlist) the instance stays. A short shorts every pin of a symbol, which is why the substrate is not a pin.

The model covers one and two turns. Any other nr_r fails in ``passives.tcl`` with the parameter named, and in ngspice it makes the series L not a number, which stops the run.

Expressions
-----------

All in SI units; n = nr_r, t = 3 um (TopMetal2), p = w + s.

* Geometry (PCell code ``inductors_code.py``): dout = d + 2nw + 2(n-1)s. The centreline of turn k (k = 0 innermost) is a regular octagon D_k = d + w + 2kp across the flats, with the perimeter P_k = 8 tan(pi/8) D_k. The two feed lines run from the pins' lower edge (1 um below the pin centre) to the innermost turn, 31 um + (n-1)p + w/2 each, at a pitch p, on TopMetal2 for one turn and TopMetal1 for two. They leave a gap of p in the innermost turn. The drawn length is the sum of P_k less p plus both feed lines.
* Bar self inductance (Grover; Greenhouse 1974): L_bar(l) = mu0 l/(2 pi) (ln(2l/(w+t)) + 1/2 + (w+t)/(3l)); mutual of two parallel bars at pitch p: M_par(l) = mu0 l/(2 pi) (ln(l/p + sqrt(1 + l^2/p^2)) - sqrt(1 + p^2/l^2) + p/l). The L of ``tm2_line`` is L_bar.
* Closed turn: L_k = mu0/(2 pi) (P_k (ln(P_k/(w+t)) - ln 4 + 1/2 + m) + 8(w+t)/3), which is L_bar of the eight sides plus their mutual inductance. The octagon constant m = 0.51883 is that mutual inductance over mu0 P_k/(2 pi): per unit side, in units of mu0/(4 pi), each side has 1.0374 with each neighbour, -0.3142 with each side at 135 degrees, -0.4086 with the opposite side and none with the sides at 90 degrees, and m = (2 x 1.0374 - 2 x 0.3142 - 0.4086)/2.
* Two turns: M_01 = mu0/(2 pi) P (ln(P/p) - ln 4 - 1 + m), P = sqrt(P_0 P_1), the closed turn with the turns' centreline distance p in place of the section's geometric mean distance.
* Gap: the missing piece of the innermost turn links its share p/P_0 of that turn's flux, so the turns lose 2 (p/P_0)(L_0 + M_01) - L_bar(p).
* Feed lines: the pair 2 (L_bar(l) - M_par(l)) with l and the metal of the feed lines, plus 4 times the mutual inductance of lead LA with the turns. Each turn has six sides that are not square to the lead, and the lead is taken in their plane. A side parallel to the lead, q away, gives mu0/(4 pi) (G(hi) - G(lo) - G(hi - l) + G(lo - l)) with G(z) = z asinh(z/q) - sqrt(z^2 + q^2), lo and hi its ends along the lead. An inclined side at an angle of cosine c gives mu0/(4 pi) c (F(s2, t2) - F(s1, t2) - F(s2, t1) + F(s1, t1)) with F(s, t) = s ln(t - sc + R) + t ln(s - tc + R), R = sqrt(s^2 + t^2 - 2stc), where s and t are the ends of the lead and of the side measured from the crossing of their lines.
* L at low frequency: the sum of L_k, plus 2 M_01 for two turns, less the gap, plus the feed lines (leads = 1).
* R(dc) = R_sq l/w over the drawn length of each metal, plus 2n arrays of k^2 TopVia2 at 1.1 ohm for two turns, k = round((w/um + 0.06)/1.96 - 0.5). R(f0) multiplies the sheet terms by K = t / (2 delta (1 - exp(-t/(2 delta)))), delta = sqrt(rho_Al/(pi f0 mu0)), rho_Al = R_sq t (3.3e-8 ohm m, delta = 0.53 um at 30 GHz): Yue and Wong's effective thickness taken on both broad faces, edges left out.
* Skin branch: with dR = R(f0) - R(dc), r_skin = 2 dR in parallel with l_skin = dR/(pi f0), in series with R(dc). Its corner is f0, so it adds exactly dR at f0 with the least l_skin that can, and it rises to 2 dR far above f0. l_skin is taken out of the series L, so L holds at low frequency. At f0 the branch holds l_skin/2, which lowers L by dR/(2 pi f0), 6.2 pH (2.6 %) at w 8 um, d 100 um, one turn. This is of the order of the internal inductance that the current gives up as it leaves the track's interior: for the 8 x 3 um section the geometric mean distance of the perimeter is 1.255 times that of the area, so uniform current has mu0/(2 pi) x 0.227 = 45 pH/mm of internal inductance (19 pH over the 418 um). In the skin regime about R(f0)/(2 pi f0) = 9 pH of it remains (Wheeler's incremental inductance rule), a drop of about 10 pH against the branch's 6.2 pH.
* C to the substrate (Sakurai and Tamaru 1983): eps0 er (1.15 w/h + 2.80 (t/h)^0.222) per length; for the spiral the plate part over all the track and the fringe part over one turn and one feed line, as turns and feed lines closer than h shield each other's inner edges.
* Substrate: Csub = eps0 11.9 A/2 / h_sub, Rsub = rho_sub h_sub/(A/2), A = w times the drawn length.
* Cs = eps0 er 3(n-1) w^2/t_ox12 + eps0 er t l_lead/s.
* Leff and Q (same thesis, section 4.2.1): with LB and sub grounded, Leff = Im(1/Y11)/omega, Q = Im(1/Y11)/Re(1/Y11).

Constants: from the kit's ITF ``sg13g2_typ.itf``: TopMetal2 3.0 um, 0.011 ohm/sq, bottom 15.77 um above the substrate (the stack below it down to the field oxide); TopMetal1 2.0 um, 0.018 ohm/sq, 8.97 um; oxide between them 4.8 um; er 4.1 (series sum of the stack, 4.100); TopVia2 1.1 ohm. The substrate resistivity is 50 ohm cm (SG13G2 Process Specification, section 2.13, 37.5 to 62.5 ohm cm); the depth of 20 um over which it is taken is assumed.

Bad input fails with the parameter named: a missing one, a non-number, w, s, d or l not positive, nr_r not 1 or 2, w below 2 um, s below 2.1 um, d below the PCell's least (its Dmin 15.48 um, or ``inductor_minD`` of ``utility_functions.py`` for wide tracks, 43.73 um at w 8 um).

Second method: partial inductances
----------------------------------

``tests/cases/inductor2_segments.py`` instantiates the SG13_dev inductor2 PCell in KLayout, turns each TopMetal2 and TopMetal1 shape into its centreline (path spines; polygon vertices paired across the track), chains them from LA to LB and writes the segments. ``neumann_sum`` adds the bar self inductance of each segment and twice the mutual of every pair: closed forms for parallel pairs and for pairs that meet at an end (Grover), a numeric Neumann integral (Gauss-Legendre, cut to the pair's distance) for the rest, TopMetal1 pieces at their own height. On a closed 100 um square of 8 x 3 um bars it gives Grover's square loop within 1 %.

The PCell's own estimate is a fixed default, ``lEstim = 33.303pH`` (and ``rEstim = 577.7m``) in ``defineParamSpecs`` of ``inductors_code.py``, and it computes nothing. A test still holds the turns of the default spiral to it within 10 %. It fails at 24.1 pH and is a listed miss.

Figures
-------

``tclsh tests/passives_figures.tcl`` (KLayout runs of the PCell, then passives.tcl and ngspice); s = 2.1 um. The partial-inductance columns put the sum over the drawn centreline in place of L in the same pi model. R is the model's, over its drawn length of 118, 418 and 863 um (the PCell's segments give 118, 418 and 871 um).

.. list-table::
   :header-rows: 1

   * - w, d, turns
     - L at 1 GHz, model / sum
     - Leff at 30 GHz, model / sum
     - R at DC
     - R at 30 GHz
     - Q at 30 GHz, model / sum
   * - 2 um, 15.48 um, 1 (default)
     - 41.4 / 41.6 pH (turns alone 24.1 / 24.4)
     - 34.5 / 34.8 pH
     - 0.648 ohm
     - 1.96 ohm
     - 3.31 / 3.33
   * - 8 um, 100 um, 1
     - 239 / 239 pH (turns alone 219 / 219)
     - 248 / 248 pH
     - 0.574 ohm
     - 1.73 ohm
     - 21.9 / 21.9
   * - 8 um, 100 um, 2
     - 806 / 813 pH (turns alone 775 / 782)
     - 1280 / 1300 pH
     - 1.54 ohm
     - 3.92 ohm
     - 14.2 / 14.1

Over a grid of one and two turns, w 5, 8, 10 and 12 um, and d from the PCell's least to 200 um (38 geometries, ``tclsh tests/passives_figures.tcl grid``), L lies within 0.44 % of the partial-inductance sum for one turn (worst 0.9956 at w 5 um, d 29.25 um) and within 1.6 % for two (worst 0.9848 at w 12 um, d 108.29 um, always under the sum). The two-turn difference comes from the mutual expression, which lies 0.7 to 3.4 % under the filament sum of two concentric octagons of 55 to 208 um, and from the crossing, which the model takes as two closed turns. The feed lines' coupling to the turns is 1.1 to 4.1 pH for one turn and 2.7 to 8.7 pH for two, up to 3.4 % of L at the least d. The tests hold L within 5 % of the sum at w 5 um, d 29.25 um and w 8 um, d 68.3 um (one turn) and at w 12 um, d 200 um (two turns), and the closed turn of the w 8 um, d 100 um spiral within 10 % of a circular loop of the octagon's area with the section's geometric mean distance (228.8 against 222.7 pH by hand).

``tm2_line`` of 100 x 10 um: L 65.5 pH, R 0.110 ohm at DC and 0.332 ohm at 30 GHz, 4.84 fF to sub at each end; Q 36.1 at 30 GHz with the far end grounded (ngspice).

ngspice against Tcl (``tests/passives.test``): every element of inductor2 at the three geometries above and of the line agrees within 0.01 % (passives-spice-elements), and L at 1 GHz of the spirals is 41.36, 238.8 and 805.8 pH in both. R at DC is 0.5744 ohm for the one-turn spiral at w 8 um, d 100 um (hand figure from the drawn length 0.5745 ohm) and 0.110 ohm for the line; at 29.75 GHz it is 1.724 and 0.330 ohm, 6 % above the hand figures of 1.626 and 0.311 ohm, which take the current in one skin depth under both faces without the exponential of the model's K.

The four-cell VCC feed, the shunt spiral that ``bin/viocomb equations specs/vsat_driver.tcl`` sizes at w 8 um, d 70.2 um on the current technology data, has 0.439 ohm at DC (319.0 um of track, 39.9 squares). It is sized for about 95 mA, four cells at the top of the cascode cell's power bench at fast_high; the driver draws less at the top of its own sweep, and 95 mA drops 41.7 mV across it (ngspice operating point of inductor2, ``tclsh tests/passives_figures.tcl``).

Limits
------

* Between DC and f0 the skin branch rises with the square of the frequency, not with its square root: at 10 GHz it gives R(dc) plus a fifth of dR (0.81 ohm at w 8 um, d 100 um), where the skin factor gives 1.17 ohm. Above f0 it tends to R(dc) + 2 dR.
* At f0 the branch lowers L by dR/(2 pi f0). For narrow tracks, where the skin factor overstates R because it leaves the edges out, this is a large share of L (6.9 pH of 41.4 pH at the default w 2 um).
* The mutual inductances of the model and of the sum take the turns' and feed lines' centrelines as filaments, without the geometric mean distance of two side-by-side strips.
* The skin factor leaves out the edges and the proximity of the turns; the substrate depth is an assumption and the resistivity is the nominal one; TopVia2 at 1.1 ohm a via (ITF) dominates R of narrow two-turn spirals.
* A line shorted for LVS by lvs_ignore must have an unnamed net on at least one side, or xschem reports the two names as a short.
