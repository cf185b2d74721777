Offset and linearity yield
==========================

The figures below come from ``signoff sim signoff/squall.toml statics --corner typical --samples 200``: 200 fixed-seed mismatch samples of the statics bench at typical, on the extracted track-and-hold and the schematics of the comparator array. Each sample searches the trip points of the 15 comparators, refers each to its own ladder taps, and feeds taps and offsets to the model's static part, which gives DNL and INL against the end-point line. The file is written by ``python3 -m squall.yield_report``.

=========================================  ===================
Figure                                     Value
=========================================  ===================
Usable samples                             200 of 200
Offset sigma, channel 8                    4.56 mV
Offset sigma, least and greatest channel   4.23 to 5.19 mV
Offset sigma, pooled over the 15 channels  4.62 mV
DNL, median and worst                      0.257 and 0.531 LSB
INL, median and worst                      0.224 and 0.432 LSB
Samples with DNL within 0.65 LSB           100.0 %
Samples with INL within 0.5 LSB            100.0 %
Samples within both                        100.0 %
=========================================  ===================

.. image:: yield.png

Samples outside a limit: none.

Samples that gave no figures: none.
