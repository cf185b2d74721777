Code error at fast: a smaller latch input pair
==============================================

The third of three attempts at the row ``code_error`` at fast.

Change
   The latch input pair in ``cells/latch.sp`` was halved to 4.5/0.3 um (one finger), which takes about a fifth of the capacitance off each preamp output and shortens its pole, with the reset switch at 3/0.35 um. A run with the follower current 1.1 times as well is given beside it.

Runs
   ``signoff sim signoff/squall.toml converter --corner fast`` and ``signoff sim signoff/squall.toml statics --corner fast --samples 13 -j 3`` on copies of commit 675baa5 with the change, the track-and-hold extracted.

   ======================================  ==========  ==========  =========  =========
   Change                                  code error  power at    worst INL  worst DNL
                                           at fast     typical     at fast    at fast
   ======================================  ==========  ==========  =========  =========
   none (commit 675baa5)                   15.05 mV    6.219 mW    0.452      0.451
   latch input 4.5/0.3 um                  12.19 mV
   latch input 4.5/0.3 um, follower 1.1x   12.37 mV    6.191 mW    0.498      0.504
   ======================================  ==========  ==========  =========  =========

   The INL and DNL of the unchanged latch come from the same 13 samples with the 48/2 um bleeders (design failures, "Comparator offset at gain 2"). The statics bench does not simulate the follower, so the smaller latch's INL holds with or without the larger follower current.

Result
   The code error at fast meets its row by 0.3 mV, but the INL at fast then reaches 0.498 LSB in sample 13 against the specification's 0.5 LSB, and the held gain at fast 1.032 with the larger follower. The specification's INL row binds, so the latch keeps its 9/0.3 um pair. Not kept.
