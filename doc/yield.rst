Offset and linearity yield
==========================

The figures below come from ``signoff sim signoff/squall.toml statics --corner typical --samples 200``: 200 fixed-seed mismatch samples of the statics bench at typical, on the extracted track-and-hold and the schematics of the comparator array. Each sample searches the trip points of the 15 comparators, refers each to its own ladder taps, and feeds taps and offsets to the model's static part, which gives DNL and INL against the end-point line. The file is written by ``python3 -m squall.yield_report``.

=========================================  ===================
Figure                                     Value
=========================================  ===================
Usable samples                             200 of 200
Offset sigma, channel 8                    5.82 mV
Offset sigma, least and greatest channel   5.46 to 6.28 mV
Offset sigma, pooled over the 15 channels  5.85 mV
DNL, median and worst                      0.321 and 0.671 LSB
INL, median and worst                      0.280 and 0.505 LSB
Samples with DNL within 0.65 LSB           99.5 %
Samples with INL within 0.5 LSB            99.5 %
Samples within both                        99.0 %
=========================================  ===================

.. image:: yield.png

Samples outside a limit: 166 (DNL 0.470, INL 0.505 LSB), 191 (DNL 0.671, INL 0.415 LSB).

Samples that gave no figures: none.
