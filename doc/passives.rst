Passives: inductor2 and tm2_line
================================

The driver's spirals are the kit's ``inductor2`` PCell (octagonal, TopMetal2, TopMetal1 underpass and feed lines above one turn) and its splitter and combiner branches are straight TopMetal2 lines. No field solver is installed, Magic does not extract inductor2 and the kit has no inductor model, so both get the project's own lumped models. ``lib/viocomb/passives.tcl`` (``package require viocomb::passives``) computes them; ``models/inductor2.lib`` and ``models/tm2_line.lib`` carry the same expressions as ngspice ``.param`` lines, and a test holds the two to each other.

Models
------

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports
     - Parameters (metres)
   * - ``inductor2``
     - LA LB sub
     - w, s, d (inner diameter across the flats), nr_r; f0 = 30e9 (frequency of the series R); leads = 1 (0 leaves out the PCell's feed lines); shunt = 1 (0 leaves the oxide and substrate branches to the netlist that places the model, as the project's extraction writes them)
   * - ``tm2_line``
     - a b sub
     - l, w; f0 = 30e9

``inductor2`` is the single pi of "SiGe bipolar integrated power amplifiers for mobile terminals designed with EM simulation" (section 4.2.1, Figure 4.19):

.. list-table::
   :header-rows: 1

   * - Element
     - Between
     - Value
   * - L
     - LA, mid
     - current-sheet L of the turns plus the loop L of the two feed lines
   * - R
     - mid, LB
     - sheet resistance over the drawn length with the skin effect at f0, plus TopVia2 arrays
   * - Cs
     - LA, LB
     - underpass overlaps and the side capacitance of the feed-line pair
   * - Cox
     - LA, suba and LB, subb
     - half the track's capacitance to the substrate each
   * - Rsub, Csub
     - suba, sub and subb, sub
     - substrate under half the track each, in parallel

``tm2_line`` is series L and R with half the line's capacitance to sub at each end. Its symbol ``cells/tm2_line.sym`` has two pins; the substrate net is the instance attribute ``sub`` (default ``vss``, as the cells tie their bodies). The symbol carries ``lvs_ignore=short``: netlisted with xschem's Tcl variable ``lvs_ignore`` set to 1 the instance is left out and its two nets become one, as the drawn line is one net for LVS; without it (the design netlist) the instance stays. A short shorts every pin of a symbol, which is why the substrate is not a pin.

Expressions
-----------

All in SI units; n = nr_r.

* Geometry (PCell code ``inductors_code.py``): dout = d + 2nw + 2(n-1)s, davg = (d + dout)/2, rho = (dout - d)/(dout + d). Centreline length of the turns 8 tan(pi/8) n davg. Feed lines: two, from the pins (y = 0) to the innermost turn, 30 um + (n-1)(w+s) + w/2 each, at a pitch w + s (n <= 2, else as the PCell places them), TopMetal2 for one turn and TopMetal1 above.
* L of the turns, current sheet (Mohan et al., 1999, octagon c1 1.07, c2 2.29, c3 0, c4 0.19): mu0 n^2 davg c1/2 (ln(c2/rho) + c3 rho + c4 rho^2).
* Bar self inductance (Grover; Greenhouse 1974): mu0 l/(2 pi) (ln(2l/(w+t)) + 1/2 + (w+t)/(3l)); mutual of two parallel bars at pitch p: mu0 l/(2 pi) (ln(l/p + sqrt(1 + l^2/p^2)) - sqrt(1 + p^2/l^2) + p/l). Feed lines: 2 (self - mutual). The L of ``tm2_line`` is the bar self inductance.
* R: R_sq l/w K with K = t / (2 delta (1 - exp(-t/(2 delta)))), delta = sqrt(rho_Al/(pi f mu0)), rho_Al = R_sq t (3.3e-8 ohm m, delta = 0.53 um at 30 GHz): Yue and Wong's effective thickness taken on both broad faces, edges left out. TopVia2 arrays (n > 1): 2n arrays of k^2 vias at 1.1 ohm, k = round((w/um + 0.06)/1.96 - 0.5).
* C to the substrate (Sakurai and Tamaru 1983): eps0 er (1.15 w/h + 2.80 (t/h)^0.222) per length; for the spiral the plate part over all the track and the fringe part over one turn and one feed line, as turns and feed lines closer than h shield each other's inner edges.
* Substrate: Csub = eps0 11.9 A/2 / h_sub, Rsub = rho_sub h_sub/(A/2), A = w times the drawn length.
* Cs = eps0 er 3(n-1) w^2/t_ox12 + eps0 er t l_lead/s_lead.
* Leff and Q (same thesis, section 4.2.1): with LB and sub grounded, Leff = Im(1/Y11)/omega, Q = Im(1/Y11)/Re(1/Y11).

Constants: from the kit's ITF ``sg13g2_typ.itf``: TopMetal2 3.0 um, 0.011 ohm/sq, bottom 15.77 um above the substrate (the stack below it down to the field oxide); TopMetal1 2.0 um, 0.018 ohm/sq, 8.97 um; oxide between them 4.8 um; er 4.1 (series sum of the stack, 4.100); TopVia2 1.1 ohm. The substrate resistivity is 50 ohm cm (SG13G2 Process Specification, section 2.13, 37.5 to 62.5 ohm cm); the depth of 20 um over which it is taken is assumed.

Bad input fails with the parameter named: a missing one, a non-number, w, s, d or l not positive, nr_r not a whole number of at least 1, w below 2 um, s below 2.1 um, d below the PCell's least (its Dmin 15.48 um, or ``inductor_minD`` of ``utility_functions.py`` for wide tracks, 43.73 um at w 8 um).

Second method: partial inductances
----------------------------------

``tests/cases/inductor2_segments.py`` instantiates the SG13_dev inductor2 PCell in KLayout, turns each TopMetal2 and TopMetal1 shape into its centreline (path spines; polygon vertices paired across the track), chains them from LA to LB and writes the segments. ``neumann_sum`` adds the bar self inductance of each segment and twice the mutual of every pair: closed forms for parallel pairs and for pairs that meet at an end (Grover), a numeric Neumann integral (Gauss-Legendre, cut to the pair's distance) for the rest, TopMetal1 pieces at their own height. On a closed 100 um square of 8 x 3 um bars it gives Grover's square loop within 1 %.

The PCell's own estimate is a fixed default, ``lEstim = 33.303pH`` (and ``rEstim = 577.7m``) in ``defineParamSpecs`` of ``inductors_code.py``; it computes nothing.

Figures
-------

``tclsh tests/passives_figures.tcl`` (KLayout run of the PCell, then passives.tcl); s = 2.1 um. The partial-inductance rows use the drawn centreline for L and scale R to the drawn length; Q from the pi model with that L.

.. list-table::
   :header-rows: 1

   * - w, d, turns
     - Method
     - L at 1 GHz
     - Leff at 30 GHz
     - R at 30 GHz
     - Q at 30 GHz
   * - 2 um, 15.48 um, 1 (default)
     - closed form
     - 50.5 pH (turns 35.2, feed lines 15.2)
     - 50.6 pH
     - 1.99 ohm (0.66 DC)
     - 4.8
   * - 2 um, 15.48 um, 1 (default)
     - partial-inductance sum
     - 41.6 pH (turns alone 24.4)
     - 41.8 pH
     - 1.96 ohm
     - 4.0
   * - 8 um, 100 um, 1
     - closed form
     - 266 pH (turns 249)
     - 287 pH
     - 1.77 ohm (0.59 DC)
     - 23.7
   * - 8 um, 100 um, 1
     - partial-inductance sum
     - 239 pH (turns alone 219)
     - 256 pH
     - 1.73 ohm
     - 22.3
   * - 8 um, 100 um, 2
     - closed form
     - 884 pH
     - 1540 pH
     - 3.95 ohm
     - 13.2
   * - 8 um, 100 um, 2
     - partial-inductance sum
     - 813 pH
     - 1340 pH
     - 3.95 ohm
     - 13.9

The current sheet lies 9 to 21 % above the partial-inductance sum for these thick (3 um) single and double turns, most at the small default; the one-turn comparison at w 8 um, d 100 um (11.5 %) is a listed miss in tests/misses.txt. The feed lines add 15 pH at the default: the PCell's pins sit 30 um below the turn. Whether the kit's 33.303 pH includes them is not stated; the turns alone (35.2 pH) are within 6 % of it.

``tm2_line`` of 100 x 10 um: L 65.5 pH, R 0.33 ohm at 30 GHz (0.11 ohm DC), 4.84 fF to sub at each end; Q 36.8 at 30 GHz with the far end grounded (ngspice).

ngspice against Tcl (``tests/passives.test``, passives-spice): L at 1 GHz and Q at 30 GHz of the three geometries above agree to the printed digits (50.45, 266.1, 884.4 pH; Q 4.758, 23.71, 13.22).

Limits
------

* One R at f0: the DC drop through a spiral is about a third of the model's (0.59 against 1.77 ohm at w 8 um, d 100 um).
* The skin factor leaves out the edges and the proximity of the turns; the substrate depth is an assumption and the resistivity is the nominal one; TopVia2 at 1.1 ohm a via (ITF) dominates R of narrow multi-turn spirals.
* A line shorted for LVS by lvs_ignore must have an unnamed net on at least one side, or xschem reports the two names as a short.
