Model linearity
===============

These figures come from the real-number model, with parameters characterised at each corner
by the model bench (make linearity of 2026-12-20 on commit 7816978). They are not from the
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
tt               -0.267       +0.127       -0.204       +0.210
ss_hot           -0.141       +0.120       -0.074       +0.115
ss_cold          -0.284       +0.192       -0.147       +0.172
ff_cold          -0.385       +0.142       -0.301       +0.325
========== ============ ============ ============ ============

SNDR against input frequency
----------------------------

The sine is 0.5 dB below full scale. Figures are SNDR in dB.

========== ========= ========= ========= ========= ========= ========= =========
Input MHz  0.015     0.249     0.493     0.981     1.470     1.958     2.495    
========== ========= ========= ========= ========= ========= ========= =========
tt         48.86     48.88     49.02     48.88     48.84     48.94     48.86    
ss_hot     49.18     49.17     49.14     49.11     49.16     49.19     49.11    
ss_cold    49.11     49.14     49.06     49.09     49.07     49.12     49.06    
ff_cold    48.71     48.54     48.70     48.64     48.60     48.77     48.66    
========== ========= ========= ========= ========= ========= ========= =========

SNDR against input amplitude
----------------------------

The input is at bin 511 (2.495 MHz). Figures are SNDR in dB.

========== ========= ========= ========= ========= ========= ========= =========
dBFS       -0.5      -1        -3        -6        -10       -20       -40      
========== ========= ========= ========= ========= ========= ========= =========
tt         48.86     48.52     46.49     43.59     39.65     29.72     9.16     
ss_hot     49.11     48.67     46.62     43.78     39.67     29.53     9.23     
ss_cold    49.06     48.33     46.62     43.43     39.21     29.38     10.12    
ff_cold    48.66     47.72     46.09     43.01     39.20     29.77     9.06     
========== ========= ========= ========= ========= ========= ========= =========
