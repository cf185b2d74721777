Code error at fast: a smaller latch input pair
==============================================

The third of three attempts at the row ``code_error`` at fast.

Change
   The latch input pair in ``cells/latch.sp`` was halved to 4.5/0.3 um (one finger), which takes about a fifth of the capacitance off each preamp output and shortens its pole, with the reset switch at 3/0.35 um. A run with the follower current 1.1 times as well is given beside it.

Runs
   ``signoff sim signoff/squall.toml converter --corner fast`` and ``signoff sim signoff/squall.toml statics --corner CORNER --samples N`` on copies of the project with the change, the track-and-hold extracted.

   ============================================================  ==========  ==========  =============================
   Cells                                                         code error  power at    worst INL
                                                                 at fast     typical
   ============================================================  ==========  ==========  =============================
   commit 675baa5, latch input 9/0.3 um                          15.05 mV    6.219 mW
   675baa5, latch input 4.5/0.3 um, reset switch 3/0.35 um       12.19 mV                0.498 at fast, 13 samples
   the same with the follower current 1.1 times                  12.37 mV    6.191 mW
   commit 427f95e, latch input 4.5/0.3 um (reset 1/0.35 um)      14.68 mV    6.088 mW    0.415 at typical, 20 samples
   ============================================================  ==========  ==========  =============================

Result
   The code error at fast met its row by 0.3 mV with the larger reset switch, and missed it by 2.2 mV with the final switch and the 1 % larger loads: the row reads the single worst of 64 samples, and with the preamp's output pole of 0.53 to 0.76 ns that sample moves by millivolts with any change of the array. The latch keeps its 9/0.3 um pair, which gives the lower offset. Not kept.
