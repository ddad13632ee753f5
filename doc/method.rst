Characterisation method
=======================

We characterise at the typical corner: process tt from cornerMOSlv.lib (section mos_tt), 1.2 V and
25 C, the conditions of the shipped header sg13g2_stdcell_typ_1p20V_25C. Units, thresholds, slew
derate and operating conditions are read from that header. The kit's tables are never written
into our files.

Netlists and arcs
-----------------

Each cell is cut from the kit's sg13g2_stdcell.spice into build/netlists/. The function comes from
the kit's Liberty and is confirmed by a DC truth table of the netlist (truth.sp) over every input
vector before any transient runs. Each output must settle within 10 % of VDD of the rail the
function gives, and the simulated levels are kept in build/truth/CELL.json. Side states are found
by the Boolean difference of the function with respect to each input, and each state gives a sense.

The kit step compares every cut netlist with the kit's subcircuit device by device (ports, nodes,
model and every parameter by value) and stops on any difference. Verification never uses the cut
netlists. Sign-off simulates the kit's SPICE, and the unseen-point runs include the kit's
sg13g2_stdcell.spice directly.

Delay and transition
--------------------

delay.sp holds one cell instance per load of the index, each with a current probe, all driven by
one input ramp. The definitions are the following.

- The input is a straight ramp. An index slew s is a trip-point time of s times the derate, so the
  rail-to-rail ramp lasts s times derate over (upper minus lower threshold), s / 0.6 here.
- Delay runs from the input's 50 % crossing to the output's 50 % crossing.
- A transition value is the time between the output's 20 % and 80 % crossings divided by the
  derate (trip-point time equals table value times derate).
- Side inputs are tied to the rails, and the ramp starts after the DC operating point, so stacked
  nodes start from the state the side inputs give.
- The transient must end with every output within 0.1 % of its rail. Each deck's window is chosen
  before it runs from the kit's own delay and transition at each load of the deck, interpolated in
  the kit's table for that arc and output edge (the largest over the arc's state groups). It ends
  four kit transitions after the latest 50 % output crossing the kit gives, and no sooner than
  1 ns after the ramp, because a light load's tail can outlast four of its short transitions and
  a slow ramp's output settles only once the ramp is over. The kit's tables are used for nothing
  else. doc/reports/settling.md (made by studies/settling.py) gives, for every deck of the build,
  the latest settling time against that window. A deck with a point outside the kit's
  index, or of an arc the kit has no table for, gets the fallback window of 10 ns after the ramp.
- A deck that has not settled is run again with its stop time doubled, at most twice, so it gets
  three windows in all. A deck that has not settled in the third fails naming its run folder, and
  an output that settles without crossing every measured level fails as well. The measure step
  prints the number of repeats with its deck count.
- The time step is limited by phase. A fine step of a twentieth of the edge, between 0.5 ps and
  5 ps, holds during the input ramp and around each output's transition (1.5 kit transitions
  before its 50 % crossing to 2 after it), and 5 ps holds elsewhere. ngspice has one maximum step
  per run, so the finer phases are set by breakpoints of a dummy source, one every 2.5 fine steps,
  after each of which ngspice restarts with a tenth of the interval. A fallback deck keeps one
  maximum step of a twentieth of the ramp over its whole window.
- Against a fixed 0.2 ps step, on inv_2 A to Y at every slew of its grid and the nine seeded loads,
  both edges, the steps by phase move delays by at most 0.028 ps and transitions by at most
  0.090 ps (doc/reports/step_by_phase.md, made by studies/step_by_phase.py). The earlier rule of
  one maximum step of a twentieth of the ramp over the whole window moved transitions by up to
  0.604 ps at 57.6 ps, a slew that its own study had not run, so tables of the light loads moved
  when the rule changed (doc/reports/library_change.md, made by studies/library_change.py).

All of a cell's decks run in one pool of ngspice workers, longest first, with the pin capacitance
decks queued ahead of them. A repeat is queued as soon as its first run is read, so no worker waits
for the end of a batch.

A failed run or a failed measure is an error that names the run folder. Nothing is defaulted or
retried with looser options. The run cache in each folder is keyed on the deck text and on the
contents of the netlist it includes, the kit's .spiceinit, the kit's model and OSDI files and the
ngspice binary, so a changed kit, cut netlist or simulator is run again.

Pin capacitance
---------------

pincap.sp drives the pin through a full swing up and then down, with the other inputs at each side
state, and integrates the current of a probe in series with the pin. Rise and fall capacitance are
the charge of each edge over VDD. pincap_qs.sp gives the quasi-static value: the small-signal
capacitance at 121 DC bias points of the input (1 MHz, output unloaded so that it follows the DC
transfer), integrated over the swing. Both must agree within 5 % (``make capcheck``). The table
of every pin and state goes to build/reports/pincap_typ.md, and the copy from the landed build is
kept in doc/reports/. The small-signal capacitance at a rail bias is also listed there. It leaves
out the inversion and Miller charge taken near mid-swing, so it is lower than either value and is
never compared.

Grids
-----

Each arc starts from the kit's index for that cell (7 slews, 7 loads) plus two loads at
c0 times 5^(1/3) and 5^(2/3), where c0 is the smallest kit load, because delay bends most below
five times the smallest load. ``make grids`` simulates the midpoint of every interval in each axis
and compares it with bilinear interpolation of its neighbours. A midpoint that misses half the bound (2.5 % or 1 ps, whichever is larger) in any table
of any state joins the index, and only the new intervals are checked again. At most 6 points are
added per axis. The refined indices are committed in grids/typ/ with the command that made them
and the bound they were refined to, and CI measures on them without refining. The measure step
refuses a grid whose recorded bound or cap is not the method's.

An arc whose grid still misses at the cap is not a build failure. The model step leaves that arc's
timing groups out of the cell and records the arc with its measured error in CELL.omitted beside the
cell's Liberty. ``make check`` fails unless signoff/pending names every such arc in a row of its own
(``omitted:arc:CELL/PIN->OUTPUT``) that carries the measured error, and fails on a named row with no
omission under it. The unseen-point gate leaves out the same arcs and lists them in its report.

Unseen points
-------------

Every state-edge gets eight unseen points, drawn log-uniformly with a fixed seed: one in each of
the four corner intervals, one off the grid in slew only, one in load only and two anywhere. Each is
simulated on the kit's own netlist and compared with the written table, interpolated bilinearly as
OpenSTA does. The worst error of each timing group must be within 5 % or 2 ps, whichever is larger.
Refinement never sees these points. The gate runs in ``make check`` and fails CI when it is missed.

CI
--

CI characterises every cell of the library on the committed grids and runs the gates and a whole
sign-off on it. We keep all listed cells and corners in CI up to its 60-minute limit. If sampling is
ever needed, every gate and a whole sign-off run on the full library before a release.
