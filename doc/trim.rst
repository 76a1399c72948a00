Trim
====

The bias block sets the quiescent current of each first-integrator inverter in proportion to
(22 + code) / 30 of its reference, where code is the 4-bit value on TRIM[3:0]. Code 8 gives the
design's 8 uA at typical. IMON carries a replica of that current divided by 24, so the target
reading is 333.33 nA. The trim is set once for each part, at 27 C and 1.2 V, and stays for every
supply and temperature.

Procedure
---------

The tester holds IMON at VDD/2 and measures the current that the pin sinks with TRIM set to the
code that the search asks for. The search is a successive approximation, most significant bit
first. It keeps a bit when the reading at that code is at or below the target, which gives the
largest code at or below the target. It then reads that code and the next one and keeps the one
whose reading is nearer the target, so the residual is at most half a step. A search takes six
readings.

A reading must be a number of amperes from 50 nA to 2 uA. A tester that returns a rejected reading
is asked once more for the same code, and a second rejection stops the search. When the chosen code is 0 or 15 and its reading is
still more than 4 % from the target, the part is out of trim range.

Running the tool
----------------

``python3 -m watdsm.trim`` runs the search from the project's root. It takes its readings from one
of three sources.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - Readings
   * - ``python3 -m watdsm.trim --log station.log readings.txt``
     - reading lines in a file, such as a tester's log
   * - ``python3 -m watdsm.trim --log station.log -``
     - reading lines on standard input
   * - ``python3 -m watdsm.trim --log station.log --prompt``
     - one number of amperes typed for each code as the search asks for it

A reading line is ``code N imon AMPERES``, for instance ``code 5 imon 331.2e-9``, with N from 0 to 15.
Blank lines and any text after ``#`` are passed over. A file or standard input needs a line for each
code that the search asks for, and may hold all sixteen. Every line must be a whole reading within
range, and a code may appear only once, even when the search does not need that line.

Each run adds to the end of the log file. The log holds the source of the readings, the target, each
reading the search took, and the result or the reason the run was rejected. The same lines go to
standard output, and a rejection goes to standard error.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Exit status
     - Meaning
   * - 0
     - trimmed, the result line gives the code and the residual
   * - 2
     - rejected, a reading was garbled, out of range or missing, the input held no readings, a file
       could not be read or written, or the command line was wrong
   * - 3
     - out of trim range, the part is not to be used

Status 1 is Python's own, for a crash of the tool. No search result gives it.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Input
     - Rejection
   * - ``code 4 imon ??``
     - ``garbled reading '??' at code 4``, with the source and line
   * - ``code 9 imon 1e-3``
     - ``reading 1e-3 A at code 9 is outside 50 to 2000 na``, with the source and line
   * - ``code 16 imon 3.3e-7``
     - ``code '16' is not a whole number from 0 to 15``, with the source and line
   * - ``5 3.3e-7`` or a reading with a unit
     - ``garbled line``, with the source and line
   * - a second line for code 3
     - ``a second reading for code 3``
   * - no line for a code the search asks for
     - ``no reading for code 11``, after the readings already taken
   * - an empty file or input
     - ``no readings``

Trim sweep
----------

``make trim-sweep`` reads every code at the processes of the three corners, tt, ss_cold and ff_hot,
each with its resistor and capacitor models, at 27 C and 1.2 V. It runs the ``trimsweep`` bench
through ``signoff sim`` once for each corner. Each code is one operating point of the bias block
with int1 built from its schematic parts, which gives the PMOS stack current of each inverter and the
IMON current. The bench then runs the search above on its own IMON readings.
``doc/trim_sweep.py`` gathers the three runs into ``doc/trim_sweep.csv`` and ``doc/trim_sweep.png``.
Each corner's run took 14 to 16 CPU-seconds, and the whole target, 48 operating points and the
gathering, took 44 CPU-seconds.

The figures below come from ``make trim-sweep`` at commit 390dde5, on the schematic. Each
percentage is the inverter current's error from 8 uA. The two inverters carried the same current
at every code, since the runs hold no mismatch.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 22 10 14

   * - Corner
     - Code 8
     - Code 0
     - Code 15
     - Step, mean (least to greatest)
     - Chosen code
     - Residual
   * - tt
     - +0.43 %
     - -26.09 %
     - +23.53 %
     - 3.31 % (3.29 to 3.32 %)
     - 8
     - +0.43 %
   * - ss_cold
     - -12.26 %
     - -35.43 %
     - +7.91 %
     - 2.89 % (2.88 to 2.90 %)
     - 12
     - -0.73 %
   * - ff_hot
     - +16.30 %
     - -14.41 %
     - +43.03 %
     - 3.83 % (3.80 to 3.86 %)
     - 4
     - +0.96 %

The untrimmed spread at code 8 runs from -12.3 % to +16.3 %. The current rises with every code at
each corner. The ratio of inverter current to IMON was 23.96 to 24.01 at code 8. The range leaves
its least margin at ss_cold, where code 15 reaches 7.9 % above the target. A part whose current at
each code is a further 10 % below ss_cold still trims to within 4 % at code 15.

.. image:: trim_sweep.png
   :alt: inverter quiescent current against trim code at tt, ss_cold and ff_hot, with the target and an 8 % band
