Production trim procedure
=========================

Every HOIRO part is trimmed once at test. The calibration engine (``rtl/hoiro_cal.sv``)
counts cycles of a 16 MHz reference over a fixed number of oscillator periods, picks the
coarse code and the trim code that bring clk nearest 1 MHz, and reports whether the part can
be trimmed. The tester then checks the result in one long window and stores the nine code
bits in the chip's non-volatile trim storage, which drives trim0 to trim6 and coarse0 and
coarse1 from power-up on.

Conditions
----------

Trim at 1.8 V and 27 C. The full-range accuracy of the datasheet assumes a part trimmed
there. Near 27 C the frequency moves by about 0.01% per degree, and near 1.8 V by about
0.014% per 10 mV (drift and supply benches at tt, CI run of 034df09, transistors with the
extracted comparator). Hold the supply within 10 mV and the temperature within 3 C, which
keeps the error from the conditions below about 0.05%.

Set en high before you start the engine. The 16 periods that the engine discards before its
first window cover the start-up of the oscillator.

Reference clock
---------------

The engine needs a 16 MHz reference on its clk input. The target frequency is

.. math::

   f_{target} = \frac{PERIODS \cdot f_{ref}}{TARGET} = \frac{128 \cdot 16\ \mathrm{MHz}}{2048} = 1\ \mathrm{MHz}

so an error of the reference moves the trimmed frequency by the same fraction. One count of
the engine's window is 0.049%, and the reference must be well inside it. Use a reference
within 50 ppm (a tenth of one count), which a crystal-derived tester clock meets.

Running the engine
------------------

1. Hold rst high for at least one reference cycle, then low. The engine is idle with trim at
   64, coarse at 1, and busy, done and fail low.
2. Drive start high for one reference cycle. busy rises on the next cycle.
3. Wait for done. A calibration ends within about 2 ms for every part that can be trimmed,
   and within about 7 ms in every case (see Time below), so a time-out of 10 ms is safe.
4. While done is high, read fail, trim[6:0] and coarse[1:0]. The outputs hold until the next
   start or reset.

During the calibration the oscillator's trim and coarse pins must follow the engine's trim
and coarse outputs, and the engine's osc input must see the oscillator's clk. A new start
while done is high runs a new calibration from the beginning.

Measurement window
------------------

After every code change the engine lets 16 oscillator periods pass so that the oscillator
settles, waits for the next rising edge of clk and then counts reference cycles over 128
periods. At 1 MHz a window counts 2048. The count is inversely proportional to the
frequency, so a count below 2048 means a part faster than the target.

The start and the end of a window are edges of clk, which is asynchronous to the reference,
so the count can be one off either way. One count is 1/2048 of the period, 0.049%. The
oscillator's own period jitter adds far less over 128 periods. The count saturates at 8191,
which 128 periods reach at about 0.25 MHz.

Coarse step
-----------

The engine measures coarse code 1 at trim code 64. If the part is faster than the target it
moves to coarse code 2 and then 3, and if it is slower it moves to coarse code 0. The walk
stops once the frequency has passed 1 MHz or the walk has reached coarse code 0 or 3, so it
takes two or three windows. The engine keeps the coarse code whose frequency lies nearest
1 MHz, comparing the frequencies rather than the counts where two codes lie on opposite
sides of the target. A tie goes to the lower coarse code.

Search
------

At the kept coarse code the engine runs a 7-bit successive-approximation search. It tries
each bit from trim6 down to trim0 and keeps the bit when the count at the trial code is at or
above 2048, that is when the frequency is at or below 1 MHz. The code found lies at or below
the target and the code above it lies above. The engine measures both and keeps the nearer
one, a tie going to the lower code. At code 127 the upper measurement repeats code 127. The
search takes nine windows.

The steps of the trim law are near 0.34% (0.336 to 0.343% at the corners), so the kept code
is within about 0.17% of the target, plus one count (0.049%) of counting error and the error of the
reference.

Time
----

A window lasts 145 oscillator periods (16 discarded, one to the start edge and 128 counted).
A calibration takes 11 or 12 windows, about 1750 periods. At 1 MHz that is 1.7 ms.

The slowest part that can still be trimmed reaches 1 MHz only at code 127 of coarse code 0.
Its coarse code 1 runs at about 0.65 MHz and its coarse code 0 at code 64 at about 0.81 MHz,
and its search trials rise from there to 1 MHz. The sum of 145 periods over its 12 windows
is about 1.9 ms. A part that fails can take longer, because every one of its windows may run
slowly. A window that does not saturate lasts at most about 0.58 ms (17 periods at 0.25 MHz
and 8191 counts), and a window that saturates ends the calibration, so no calibration lasts
more than about 7 ms.

Final check
-----------

Check every trimmed part in one long window at the code that the engine kept. Count cycles of
the 16 MHz reference over 2048 periods of clk, after at least 16 periods at the final code.
At 1 MHz the window counts 32768, and one count is 0.0031%. The 0.5% limit gives counts from
32605 to 32932. To allow one count of counting error and 50 ppm of reference error, accept
the part when the count lies between 32608 and 32930. The window takes about 2 ms.

The count N gives the frequency as 2048 x 16 MHz / N, so you can also log the trimmed
frequency of every part.

Storing the code
----------------

Store trim[6:0] and coarse[1:0] as they are. trim6 is the MSB of the trim code and coarse1
the MSB of the coarse code. At power-up the storage must drive trim0 to trim6 and coarse0
and coarse1 before the oscillator is used. Until then the pins hold the power-up setting,
trim code 0 at coarse code 0. The engine's outputs return to
trim 64 and coarse 1 at every reset, so they must not drive the oscillator in operation.

Parts that cannot be trimmed
----------------------------

When fail is high with done, reject the part and bin it. The engine sets fail in two cases.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - trim
     - coarse
   * - The kept code lies more than 9 counts (0.44%) from 2048. 1 MHz lies beyond an end of
       the trim range at the nearest coarse code, or a gap in the trim law (a faulty trim
       segment) leaves no code near it.
     - the kept code, 0 or 127 when the target lies beyond an end
     - the coarse code that the walk kept
   * - A window reached 8191 counts. The oscillator is stopped or runs below about 0.25 MHz.
     - 64
     - 1

The engine stops at once in the second case. A healthy part lies within half a step and one
count of the target, about 7 counts, so the 9-count limit leaves a margin and still rejects
every part whose error would exceed 0.44%. Bin the two cases apart, because a stopped
oscillator and a range that misses 1 MHz have different causes.

Trimming without the engine
---------------------------

A tester can trim the part itself, counting clk with its own time base and driving trim0 to
trim6 and coarse0 and coarse1 directly. Apply the same steps.

1. With trim code 64, measure coarse code 1, then walk one coarse step at a time toward the
   target until the frequency has passed 1 MHz or the walk has reached coarse code 0 or 3.
   Keep the coarse code nearest 1 MHz.
2. Run the 7-bit successive-approximation search from trim6 down, keeping a bit when the
   frequency at the trial code is at or below 1 MHz.
3. Measure the code found and the code above it, and keep the nearer.
4. Reject the part when the kept code lies more than 0.44% from 1 MHz, or when clk does not
   run.
5. Make the final check and store the code.

After every code change wait at least 16 periods before you measure. Measure over at least
128 periods with a time base of at least 16 MHz, or over more periods with a slower one, so
that one count stays at or below 0.049%.
