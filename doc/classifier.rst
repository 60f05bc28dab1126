Sizing tool: combiner classifier
================================

The classifier labels a splitter or combiner from its S-matrix, after the module classification of the modular approach ("Modular design approach for mm-wave watt-level SiGe power amplifiers", section 3.4.1, equations 3.1 to 3.3). A combiner is labelled symmetric or asymmetric, input-isolated or not, and its operation even-mode or odd-mode. The S-matrix comes from an ngspice ``sp`` run of the project's own netlist or from a Touchstone file written by scikit-rf. The classifier lives in ``lib/viocomb/classifier.tcl`` (``package require viocomb::classifier``) and the command is ``bin/viocomb classify``. A splitter is classified as the combiner it is in reverse, since the combiners are passive and reciprocal.

Ports
-----

The combiner has F inputs and one output, as in the thesis, where the inputs are ports 1 to F and the output is port F + 1.

.. list-table::
   :header-rows: 1

   * - Port
     - Role
   * - 1 to F
     - the cell inputs (the cell outputs of a power stage, which drive the combiner)
   * - F + 1, the last port
     - the combined output, by default; ``-output PORT`` names another port, and the inputs are then every other port in ascending order

Every port is referred to the same reference impedance (50 ohm in the project's benches and fixtures), and the output is taken as matched to it.

Labels
------

.. list-table::
   :header-rows: 1

   * - Label
     - Definition
     - Figure printed
   * - symmetric
     - every input sees an equal reflection S_ii, an equal transmission to the output S_out,i and an equal set of couplings S_ij to the other inputs
     - the worst pair of inputs of each kind, as magnitude ratio in dB, phase difference and magnitude of the difference
   * - input-isolated
     - every transmission S_ij between two inputs, in either direction, is below the isolation level
     - the greatest coupling in dB and its element
   * - even-mode operation
     - the active reflections of every input are equal; odd-mode otherwise
     - the greatest difference between two active reflections (the spread), and every active reflection at the point of that spread

Two coefficients are equal when their magnitudes are within 0.2 dB and their phases within 2 degrees, or when the magnitude of their difference is below 0.01. Magnitudes under 1e-9 are the rounding noise of an exact zero, so they are given no phase and count as zero in dB.

The thesis asks every coupling of a symmetric module to be equal. A binary tree couples the two inputs of a pair far more strongly than inputs of different pairs (0.75 against 0.25 in the ideal tree below), yet every input sees the same couplings. The classifier therefore asks that the couplings of every two inputs can be paired one to one as equal values, and reports the pairing whose worst element differs least. This keeps the thesis' conclusion that equal incident waves give equal input reflections.

The active reflection of input i is equation 3.1 with equal incident waves on every input and a matched load, where the output term vanishes::

   gamma_i = S_ii + sum over the other inputs j of S_ij

An input-isolated combiner leaves gamma_i = S_ii (equation 3.3), so a matched, isolated combiner presents each input its own reflection whatever the other cells do. A symmetric combiner gives every input the same sum (equation 3.2), so it operates in even mode with equal drive.

Every label holds over every frequency of the data, and each figure is that of the worst point.

Tolerances
----------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - Reason
   * - magnitude of equal coefficients
     - 0.2 dB
     - the combiner amplitude-balance row of the specification
   * - phase of equal coefficients
     - 2 degrees
     - the combiner phase-balance row of the specification
   * - difference of equal coefficients
     - below 0.01 (-40 dB)
     - half the spread of active reflections, for coefficients too small for a phase
   * - isolation
     - every coupling below -20 dB
     - the isolation of a usual Wilkinson combiner
   * - spread of active reflections for even mode
     - 0.02
     - the port voltage a(1 + gamma) of a near-matched combiner then moves by less than 0.2 dB and 1.2 degrees

File formats
------------

A file whose name ends in ``.sNp`` (any N, any case) is read as Touchstone 1. Any other file is read as the ``wrdata`` output of an ngspice ``sp`` run.

Touchstone 1 files are read as scikit-rf writes them. The option line must come before the data and holds the frequency unit (Hz, kHz, MHz or GHz, GHz when absent), the parameter (S only), the format (RI, MA or DB, MA when absent) and the reference resistance (``R 50``, 50 ohm when absent). Text after ``!`` is a comment. A two-port is written by columns (S11, S21, S12, S22) on one line. From three ports on, every row of the matrix starts a line and may continue over further lines, and the port count is that of the file name.

The ngspice output is written in the bench's control block after the ``sp`` run, with every vector of the N-port, for example::

   sp lin 3 29.5e9 30e9
   set wr_singlescale
   set wr_vecnames
   wrdata combiner_tree.txt s_1_1 s_1_2 ... s_5_5

The first line names ``frequency`` and then each vector twice, once for its real and once for its imaginary column. The port count is the greatest index in the names, and every one of the N x N vectors must be there. The reference impedance is the ``z0`` of the bench's ports, which the file does not carry.

A file fails with its name, the line and the reason when it is missing, holds a value that is no number, is cut inside a frequency block or a row, holds more or fewer values a row than its port count gives, has a second option line or data before one, holds Y, Z, G or H parameters or a Touchstone 2 keyword, lacks a vector, or has a frequency that is not above the one before. The command then prints the message to the standard error, exits with status 1 and prints no labels.

Command
-------

``bin/viocomb classify [-output PORT] FILE`` (tclsh) prints the data's port count and band, the figure behind each label against its limit, the active reflections at the point of their greatest spread, and the three labels. Output for the tree with the branch of port 1 lengthened, ``bin/viocomb classify tests/fixtures/combiner_tree_lengthened.s5p``:

.. code-block:: text

   combiner_tree_lengthened.s5p: 5 ports, reference 50.0 ohm, 3 points from 29.5 to 30 GHz
   output port 5, inputs 1, 2, 3, 4

   figure                    dB     deg   |difference|  ports  GHz    limit                      result
   input reflections         0.070  4.94  0.0218        1, 2   30     0.2 dB and 2 deg, or 0.01  unequal
   transmissions to output   0.006  3.74  0.0326        1, 3   30     0.2 dB and 2 deg, or 0.01  unequal
   couplings between inputs  0.002  3.33  0.0435        1, 3   30     0.2 dB and 2 deg, or 0.01  unequal
   greatest coupling         -2.50  -     -             S_2_1  29.75  below -20.0 dB             not isolated
   active reflection spread  -      -     0.0653        2, 3   30     0.02                       unequal

   active reflections at 30 GHz, equal incident waves and a matched load
   input  magnitude  phase deg
   1      0.0054     89.7
   2      0.0490     86.6
   3      0.0163     -95.4
   4      0.0163     -95.4

   symmetric: no
   input-isolated: no
   operation: odd-mode

Combiners
---------

Every combiner has four 50 ohm inputs and a 50 ohm output and is built of ideal lossless lines, quarter-wave at 29.75 GHz. The ngspice decks in ``tests/cases/`` hold the project's own netlists with T elements and the bench (ports with ``portnum``, ``sp`` from 29.5 to 30 GHz in three points, one thread). The Touchstone fixtures in ``tests/fixtures/`` are the same networks built with scikit-rf by ``tests/fixtures/make_combiners.py``.

.. list-table::
   :header-rows: 1

   * - Combiner
     - Netlist
     - Files
   * - tree
     - inputs in pairs through 70.7 ohm quarter-wave lines to two junctions, each through a 70.7 ohm quarter-wave line to the output
     - combiner_tree.spice, combiner_tree.s5p (also as combiner_tree_ma.s5p and combiner_tree_db.s5p)
   * - lengthened tree
     - the tree with the line of input 1 longer by 3.5 degrees, the phase of a 50 um longer branch
     - combiner_tree_lengthened.spice, combiner_tree_lengthened.s5p
   * - star
     - every input through a 100 ohm quarter-wave line to the output, the outer inputs 1 and 4 longer by 4 degrees, one 70 um cell pitch
     - combiner_star.spice, combiner_star.s5p
   * - Wilkinson
     - the tree with 100 ohm isolation resistors between inputs 1 and 2, inputs 3 and 4, and the two junctions
     - combiner_wilkinson.s5p
   * - two-way Wilkinson
     - two 70.7 ohm quarter-wave lines and a 100 ohm resistor, three ports
     - wilkinson_two_way.s3p

``unilateral.s2p`` is a two-port with S21 apart from S12, which holds the column order of two-port Touchstone.

Results
-------

The Touchstone rows are from ``bin/viocomb classify`` on the committed fixtures (scikit-rf 2.3.0, ``make fixtures``), and the ngspice rows from the run ``tclsh tests/all.tcl``, which simulates the decks with ngspice 45 into ``build/tests/classifier_NAME/NAME.txt``. Each figure is the worst over 29.5, 29.75 and 30 GHz, as dB, degrees and magnitude of the difference.

.. list-table::
   :header-rows: 1

   * - Combiner
     - Source
     - Reflections
     - Transmissions
     - Couplings
     - Greatest coupling
     - Spread
     - Labels
   * - tree
     - scikit-rf, ngspice
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - -2.50 dB
     - 0.0000
     - symmetric, not isolated, even-mode
   * - lengthened tree
     - scikit-rf, ngspice
     - 0.070, 4.94, 0.0218
     - 0.006, 3.74, 0.0326
     - 0.002, 3.33, 0.0435
     - -2.50 dB
     - 0.0653
     - asymmetric, not isolated, odd-mode
   * - star
     - scikit-rf, ngspice
     - 0.015, 4.04, 0.0529
     - 0.022, 2.02, 0.0177
     - 0.022, 2.02, 0.0089 (equal)
     - -12.01 dB
     - 0.0352
     - asymmetric, not isolated, odd-mode
   * - Wilkinson
     - scikit-rf
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - -46.62 dB
     - 0.0000
     - symmetric, isolated, even-mode
   * - two-way Wilkinson
     - scikit-rf
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - -46.62 dB
     - 0.0000
     - symmetric, isolated, even-mode

The ngspice and scikit-rf rows agree to the printed digits. The star's transmissions differ by 2.02 degrees, just past the limit, because the transmission phase of a 100 ohm branch, mismatched at both ends, moves by about half its extra length. Its reflections, 4.04 degrees apart, make it asymmetric on their own. The lengthened tree's greatest spread is at input 2, whose strong coupling to input 1 passes the lengthened line once.

Comparison with scikit-rf
-------------------------

The ngspice S-matrix of the tree at 30 GHz is held against the scikit-rf fixture at the same point, element by element. Elements above -40 dB must agree within 0.1 dB and 1 degree, and the rest within 0.01 as a difference. In the run ``tclsh tests/all.tcl`` the greatest difference over the 25 elements is 2.7e-8 dB and 8.1e-9 degree, which the test prints. The comparison runs at 30 GHz because at 29.75 GHz every element of the ideal tree is real, where a conjugated matrix would pass. At 30 GHz a doubled or a conjugated ngspice matrix fails 24 of the 25 elements (all but S_5_5, at -78 dB).

Tests
-----

``tests/classifier.test`` holds:

* the labels of every fixture and every ngspice case, and the tree with port 1 taken as output;
* each tolerance just inside and just past (0.19 and 0.21 dB, 1.9 and 2.1 degrees on reflections, transmissions and couplings, 0.0099 and 0.0101 for the difference, -20.1 and -19.9 dB for isolation, 0.019 and 0.021 for the spread, and the 1e-9 zero);
* the coupling sets of a tree for every pairing of the ports, and one strong pair alone, which is asymmetric;
* equation 3.1 by hand on the ideal tree's coefficients;
* every worst pick with the unequal values in both orders: the pair of inputs, the frequency, the greatest coupling and the widest spread;
* the three Touchstone formats, in GHz, MHz and Hz, reading the same matrix (kHz is read with the Wilkinson), the column order of a two-port and a three-port;
* files that must fail: missing, garbled, truncated, with fewer or more ports than named, without an option line, with Y-parameters, with a Touchstone 2 keyword, with a descending frequency, and ngspice output that is missing, garbled, truncated, short of a vector or without its header;
* the comparison with scikit-rf, a doubled and a conjugated matrix that fail it, and its tolerance just inside and past;
* the command on the tree, with ``-output``, and on a garbled and a missing file.

Fixtures
--------

``make fixtures`` makes a virtual environment under ``build/venv`` if there is none, installs scikit-rf into it from PyPI and rewrites the Touchstone fixtures. The generator imports scikit-rf and numpy only. Each fixture's first line says that the generator wrote it and with which scikit-rf. The tests read the committed fixtures, so neither ``make test`` nor CI needs Python or runs the generator.

Limits
------

* A file cut exactly at the end of a frequency block (Touchstone) or a line (ngspice) reads as a shorter band, which the command prints. Neither format states its point count.
* The labels hold for a matched output. With a mismatched load, the output term of equation 3.1 adds dynamic loading to a combiner that is not input-isolated, which the classifier does not rate.
* Only a common real reference impedance is read. Touchstone 2, per-port references and noise data are refused.
