Code error at fast: more follower current
=========================================

The second of three attempts at the row ``code_error`` at fast.

Change
   The follower current sources (``Xcsrcp``, ``Xcsrcn``) and the replica sources (``Xcrepp``, ``Xcrepn``) in ``cells/tha.sp`` and ``layout/tha.py`` were made 1.1 times as wide (88 and 12 um), so the follower runs at 220 uA a side and slews and settles faster into the comparator array. The drawn cell stayed clean in both DRC decks and matched its schematic.

Runs
   ``signoff sim signoff/squall.toml converter tha --corner typical,slow,fast,fs -j 8`` on a copy of commit 675baa5 with the change, the track-and-hold extracted.

   ==========  ==========  ==========  =========  ==========
   Corner      code error  held gain   SFDR       power
   ==========  ==========  ==========  =========  ==========
   typical                 1.006       47.5 dB    6.320 mW
   slow        3.27 mV     0.966       42.5 dB    5.574 mW
   fast        14.45 mV    1.032       47.3 dB    7.037 mW
   fs          2.45 mV     1.017       44.6 dB    6.254 mW
   ==========  ==========  ==========  =========  ==========

   The converter run at typical stopped in its post script on a record whose time stamps repeated (design failures, "Converter record with repeated time stamps").

Result
   The code error at fast fell by 0.6 mV only, while the held gain at fast passed its 1.03 row and the power at typical reached the 6.32 mW that the 0.3 mW allowance leaves. Not kept.
