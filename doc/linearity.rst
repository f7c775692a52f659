Model linearity
===============

These figures come from the real-number model, with parameters characterised at each corner by the model bench (make linearity of 2026-12-20). They are not from the transistors. The histogram holds 65536 conversions of a sine that overdrives the range by 2 %, at bin 4099 of 65536, and the spectra are coherent 1024-point records at 5 MS/s. DNL and INL leave out codes 0 and 255. The code edges come from the cumulative histogram, so DNL is against the mean code width and INL against the straight line through the first and last inner code (end-point INL). Both leave out the converter's offset and gain error.

Linearity
---------

========== ============ ============ ============ ============
Corner     DNL min      DNL max      INL min      INL max
========== ============ ============ ============ ============
tt               -0.117       +0.135       -0.164       +0.142
ss_hot           -0.135       +0.109       -0.098       +0.118
ss_cold          -0.291       +0.154       -0.178       +0.183
ff_cold          -0.385       +0.126       -0.300       +0.330
========== ============ ============ ============ ============

SNDR against input frequency
----------------------------

The sine is 0.5 dB below full scale. Figures are SNDR in dB.

========== ========= ========= ========= ========= ========= ========= =========
Input MHz  0.015     0.249     0.493     0.981     1.470     1.958     2.495    
========== ========= ========= ========= ========= ========= ========= =========
tt         48.99     49.00     49.09     48.98     49.00     49.07     49.00    
ss_hot     49.17     49.18     49.14     49.15     49.12     49.16     49.12    
ss_cold    49.10     49.01     49.01     49.08     49.06     49.10     49.12    
ff_cold    48.69     48.60     48.67     48.68     48.58     48.68     48.69    
========== ========= ========= ========= ========= ========= ========= =========

SNDR against input amplitude
----------------------------

The input is at bin 511 (2.495 MHz). Figures are SNDR in dB.

========== ========= ========= ========= ========= ========= ========= =========
dBFS       -0.5      -1        -3        -6        -10       -20       -40      
========== ========= ========= ========= ========= ========= ========= =========
tt         49.00     48.66     46.49     43.71     39.74     29.52     8.97     
ss_hot     49.12     48.65     46.53     43.79     39.66     29.47     9.26     
ss_cold    49.12     48.41     46.43     43.45     39.28     29.33     9.97     
ff_cold    48.69     47.79     46.19     43.03     39.26     29.79     9.13     
========== ========= ========= ========= ========= ========= ========= =========
