Characterisation
================

Every logic cell is characterised in ngspice on the netlist that ``signoff extract`` writes
(build/extracted/CELL.spice), with the kit's models at each corner of the specification. The
sign-off simulates the same netlist again and compares, so the characteriser uses the same
thresholds and the same input edge: a straight ramp whose 20 to 80% time is the table's slew.

``python3 -m bijou.characterise --jobs N`` (``make liberty`` and ``make refresh``) writes one
Liberty file per corner. Tap and fill cells go in as physical cells, with area and supplies only.

Arcs and runs
-------------

The arcs come from the cell table's logic function. For each output and input, every state of the
other inputs that lets the input through is a side state, and each side state gets one ngspice
run. A run sweeps the whole 7 x 7 table (input slew by output load) in one process, with
``alterparam`` and ``alter`` between points, so the models load once. In each point the input
rises and then falls, and the output answers both edges, so one run gives the rise and the fall
of the arc. The table of an arc is the entry-by-entry worst of its side states. A point whose
output has not settled within 1% of a rail at the end of its window stops the run with an error.

=============================  ====================================================================
Figure                         How it is taken
=============================  ====================================================================
Delay                          50% of the input to 50% of the output
Transition                     20 to 80% of the output, as measured (slew_derate_from_library 1)
Pin capacitance                charge drawn from the input source over a whole settled edge, over
                               the swing, at the fastest slew and lightest load; rise and fall kept
                               apart
Leakage                        operating point of each input state, the power of every source (the
                               supply and each input held high, which carries gate leakage)
Internal energy                energy from VDD over each edge; the load's C V^2 is taken off the
                               rise of the output only, where the supply charges it
=============================  ====================================================================

The axes are the kit's, so that our tables and sg13g2_stdcell's can be read at the same points.
Slews run from 0.0186 to 2.5074 ns. Loads run from 0.001 to 0.3 pF at drive 1, and as in the kit
every load but the first grows with the drive (bijou_inv_4 runs to 1.2 pF, bijou_buf_2 to 0.6 pF),
with a table template for each drive. max_capacitance is the cell's last load and max_transition
the last slew.

Every run has its own folder under build/characterise/CORNER/CELL/, with a copy of the kit's
.spiceinit and ``set num_threads=1``. The runs are spread over the cores by a count
(``--jobs``, from ``make``'s JOBS, by default the number of cores).

Budget
------

``make bench`` writes reports/characterisation.txt. Its run of 2026-12-19 on 8 cores with 8 jobs
characterised the seven logic cells of build step 3 at both corners in 42.5 s, in 28 ngspice runs
(14 arc runs, one for each arc side state and corner, and 14 leakage runs). Timed alone on the
same day at the typical corner, the arc run of bijou_inv_1 took 11 s, bijou_nand2_1's 27 s and
bijou_inv_4's 44 s, almost all of it in the 49 transients; the heavy loads of the larger drives
take longest. The work grows with the number of arc side states times the corners, and the wall time
with the longest of them once the jobs outnumber the runs. The plan's cells other than the flop
have about 27 arc side states at a corner (aoai211 alone has 10), so about 55 arc runs for two
corners. At 30 s each that is about half an hour of runs, or about four minutes on 8 jobs. That is well inside
the plan's 15 minutes, and leaves room for the flop and the fast corner.
