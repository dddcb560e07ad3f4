Read-path offset search
=======================

Failure 1
   With the margin script deciding each read 0.3 ns after sense enable, 3 of
   12 samples stopped as undecided: a read near the amplifier's offset
   resolves late.

Fix 1
   The script takes each read's decision just before sense enable falls,
   when the output latch has taken whatever the amplifier gave.

Failure 2
   With a staircase of 2 uA steps the offsets of 12 samples fell into two
   clusters about 86 mV apart, since every flip landed midway between the
   same two steps.

Fix 2
   The staircase is finer where the flips fall (0.5 uA steps from 3.5 uA to
   5.5 uA, about 22 mV of input a step at tt) and coarse outside, which
   still covers the corners. The remaining step adds about 6 mV rms to the
   offset spread, which makes the 3 sigma figure conservative.

Failure 3
   With the plain amplifier and reads every 10 ns the draw flows only during
   a read, and 1 uA moved the input by 72 mV at ss_hot. All 8 samples of a
   first run flipped between the same two steps, so the offsets spread over
   4.2 to 7.8 mV (sigma 1.2 mV), which was the steps' spacing and not the
   amplifier's mismatch.

Fix 3
   The staircase is replaced by a search. The deck's control section stops
   the transient 1 ns before each of nine search reads, reads dout15 for the
   last decision and halves the draw's range, which starts at 0 to 12 uA.
   The last interval is 23 nA wide, which is 0.5 mV (ff_hot) to 1.7 mV
   (ss_hot) of input on average and at most 3.3 mV over the 200 samples of
   the five corners. The script takes the offset midway between the largest
   input decided 0 and the smallest decided 1, prints that gap as
   offset_step_mv, and fails the sample if a read decided 1 lies below one
   decided 0. The same 8 samples at ss_hot then gave a sigma of 10.6 mV.

Failure 4: a range too narrow for the faster cell
   With the cell's read device at minimum size and the drawn core in the
   bench, the readpath at tt failed its script: "search reads never change
   decision (all 1)". The read-1 swing at sense enable had grown to about
   190 mV, and sense enable now comes about 0.4 ns after the draw starts,
   so 12 uA moved rbl15 by about 130 mV at most and never reached the
   amplifier's decision point.

Fix 4
   The range starts at 0 to 48 uA. The last interval is 94 nA wide, which
   gave offset_step_mv of 1.0 mV at tt and 2.1 to 2.3 mV at ss_hot (run of
   2026-12-23 with the drawn core, 40 samples at ss_hot: read margin
   159.4 mV, read-1 margin 149.8 mV).

Failure 5: the 48 uA range at ff_hot
   In the CI run of 2026-12-23 14:46, 33 of the 40 samples at ff_hot never
   changed decision: sense enable comes about 0.2 ns after the draw starts
   there, so 48 uA did not reach the decision point.

Fix 5
   The range became 0 to 96 uA, with the same nine search reads. The last
   interval was 2.0 mV wide at tt.

Change 6: a calibrated search of seven reads
   The 0 to 96 uA range spends most of its nine reads on draws that no
   corner needs, since 96 uA moves the input by about 1 V at tt. The first
   search read now draws 24 uA, which with read 1 gives the line from draw
   to input difference at sense enable in that sample. The control section
   then halves six times the bracket of draws that the line puts at +96 mV
   and -96 mV of input, so the search ends within about 3 mV of the
   decision point at any corner, and the script's check that the reads
   decided 0 and 1 do not overlap still stands. With columns 0 to 14 also
   without their write drivers, a sample took 32 to 37 s at tt against
   52 s before (``signoff sim readpath --samples 2``, four runs on the
   machine), with the last interval 3.0 mV wide at tt and ff_hot and the
   offsets of the two samples within 1 mV of the nine-read search's. In
   the clean-clone CI run of 2026-12-23 21:06 every one of the 200 samples
   found its decision point, with a last interval of 2.7 to 3.4 mV, and a
   sample took 0.62 minutes on average with eight runs on the machine.

Change 7: an aimed first search read, six search reads
   The line from draw to input difference is set by rbl15's load, which
   the calibration reads of the CI run of 2026-12-24 05:47 put at 33.2 to
   35.9 fF at every corner, and by the time from the draw's half-rise to
   sense enable, which read 1 gives. The first search read therefore aims
   at 0 mV of input with the draw that 34 fF and read 1's sense enable
   time predict; it still gives the line, and its decision is the first
   halving of the +96 mV to -96 mV bracket, so five halvings follow in
   place of six. A draw that lands outside the bracket leaves it whole.
   Its input difference was 1.0, 1.2 and 2.5 mV at tt, ff_hot and ss_cold
   (nominal runs), and the last interval 3.05 to 3.09 mV wide. Over 40
   samples at sf_cold the margins were 113.2 and 177.9 mV against 112.5
   and 177.9 mV with seven search reads (signoff sim of 2026-12-24); a
   nominal sample took 26.9 s against 31.5 s, each with one or two other
   runs on the machine.
