Design failures
===============

Each failure met while designing squall-sampler is noted here with its cause and fix, newest last.

Clock generator delay chain inverted the clock
   The first delay chain of clkgen had three inversions, so trk became a 1.2 ns pulse after CLK rose instead of the hold window. The clkgen bench showed a 3.8 ns trk fall delay and a negative hold time. A fourth inverter restored the polarity.

Encoder library written under a hidden name
   ngspice's vlnggen script names its library after the first source file that ends in ``.v``. With only ``.sv`` sources it wrote a file called ``.so``. The Makefile now links the wrapper under a ``.v`` name and passes ``-sv`` to Verilator.

Comment read as a Verilator pragma
   A comment in the cosimulation wrapper that began with the word "Verilator" was read as a pragma and stopped the build with BADVLTPRAGMA. The comment was reworded.

Held amplitude of 1.5 at 809 MHz
   The follower's bandwidth (about 650 MHz into the preamp load) is below the input frequency, so at the sampling edge its gate-source voltage is not the settled one. Its gate charge, about as large as a 150 fF hold capacitor, moved onto the floating hold node during the hold, and the held amplitude came out about 1.5 times the input with 41.8 dB SFDR. The hold capacitor was raised to 300 fF, the follower given the shortest lvt length, and a 70 fF capacitor added from each hold node to the opposite output to take that charge back. The held amplitude is now 0.95 to 1.02 of the input over the corners.

Follower output 0.2 V below the ladder
   The pfet_01v8_lvt follower needs only 0.49 V of Vsg at 200 uA at typical, not the 0.70 V of the first estimate, so with a 0.40 V input common mode its output sits at 0.89 V against a ladder centred on 1.10 V. The ladder was moved to 0.70 to 1.10 V, centred on the typical follower output. The corner spread of the follower output (0.72 V fast to 1.08 V slow) remains, and its effect on the preamp thresholds is noted below.

Pedestal bench lost its vectors
   Control-language vectors made before a second ``tran`` are gone once the new plot starts, so the pedestal measurement failed with "no such variable". Values are now carried across runs in shell variables set with ``set``.

StrongARM hysteresis from the SR latch load
   The NAND SR latch loaded the StrongARM outputs directly, with a load that depended on the held state. At the fast corner this gave several mV of hysteresis and decisions that were not monotonic within 2.5 mV of the trip point. Two inverters a side now sit between the StrongARM and the SR latch.

Latch offset of 11 mV
   The first latch, with regenerative devices of 1/0.15 um and an input pair of 3/0.3 um, had 11.2 mV sigma offset. An input pair of 4.5/0.3 um and regenerative devices of 2/0.15 um bring it to 6.6 mV.

Preamp pairs too small for the offset budget
   The kit's lvt threshold mismatch gives 4.1 mV a pair at the planned 3.6 um2, which would have put the comparator near 7 mV. The pairs are 7.2 um2 and the tails 12/2 um, for 5.2 mV sigma at typical.
