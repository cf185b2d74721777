Design failures
===============

Each failure met while designing squall-sampler is noted here with its cause and fix, newest last.

Clock generator delay chain inverted the clock
   The first delay chain of clkgen had three inversions, so trk became a 1.2 ns pulse after CLK rose instead of the hold window. The clkgen bench showed a 3.8 ns trk fall delay and a negative hold time. A fourth inverter restored the polarity.

Encoder library written under a hidden name
   ngspice's vlnggen script names its library after the first source file that ends in ``.v``. With only ``.sv`` sources it wrote a file called ``.so``. The Makefile now links the wrapper under a ``.v`` name and passes ``-sv`` to Verilator.

Comment read as a Verilator pragma
   A comment in the cosimulation wrapper that began with the word "Verilator" was read as a pragma and stopped the build with BADVLTPRAGMA. The comment was reworded.
