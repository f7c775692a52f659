Model linearity
===============

These figures come from the real-number model, with parameters characterised at each corner
by the model bench (make linearity of 2026-12-21 on commit 7ed9706). They are not from the
transistors. The histogram holds 65536 conversions of a sine that overdrives the range by
2 %, at bin 4099 of 65536, and the spectra are coherent 1024-point records at 5 MS/s. DNL
and INL leave out codes 0 and 255. The code edges come from the cumulative histogram, so DNL
is against the mean code width and INL against the straight line through the first and last
inner code (end-point INL). Both leave out the converter's offset and gain error.

Linearity
---------

========== ============ ============ ============ ============
Corner     DNL min      DNL max      INL min      INL max
========== ============ ============ ============ ============
tt               -0.581       +0.399       -0.642       +0.388
ss_hot           -0.466       +0.269       -0.458       +0.221
ss_cold          -0.397       +0.427       -0.534       +0.374
ff_cold          -0.414       +0.217       -0.334       +0.295
========== ============ ============ ============ ============

SNDR against input frequency
----------------------------

The sine is 0.5 dB below full scale. Figures are SNDR in dB.

========== ========= ========= ========= ========= ========= ========= =========
Input MHz  0.015     0.249     0.493     0.981     1.470     1.958     2.495    
========== ========= ========= ========= ========= ========= ========= =========
tt         47.36     47.54     47.42     47.49     47.24     47.39     47.37    
ss_hot     48.36     48.47     48.41     48.38     48.33     48.62     48.35    
ss_cold    47.89     47.75     47.85     47.73     47.78     47.88     47.81    
ff_cold    48.62     48.55     48.69     48.54     48.54     48.51     48.56    
========== ========= ========= ========= ========= ========= ========= =========

SNDR against input amplitude
----------------------------

The input is at bin 511 (2.495 MHz). Figures are SNDR in dB.

========== ========= ========= ========= ========= ========= ========= =========
dBFS       -0.5      -1        -3        -6        -10       -20       -40      
========== ========= ========= ========= ========= ========= ========= =========
tt         47.37     46.57     44.77     41.57     37.67     29.33     9.88     
ss_hot     48.35     47.95     45.80     42.96     38.59     29.97     10.20    
ss_cold    47.81     47.25     44.80     42.33     37.99     28.75     10.35    
ff_cold    48.56     47.88     45.98     43.01     39.18     29.76     9.19     
========== ========= ========= ========= ========= ========= ========= =========
