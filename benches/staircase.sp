* Converter staircase, 20 levels
.param vdd=1.8 fclk=5e6
.param tclk={1/fclk} lsb={1.2/256} tstop={27*tclk}

* level k sits at the centre of code floor(12.8 (k + 0.5)) and changes a quarter period after
* the falling edge that sampled level k - 1, so it has 3/4 of a period to settle before its own
vlevel level 0 pwl(
+ 0 {0.3+6.5*lsb}
+ {3.25*tclk} {0.3+6.5*lsb} {3.25*tclk+1n} {0.3+19.5*lsb}
+ {4.25*tclk} {0.3+19.5*lsb} {4.25*tclk+1n} {0.3+32.5*lsb}
+ {5.25*tclk} {0.3+32.5*lsb} {5.25*tclk+1n} {0.3+44.5*lsb}
+ {6.25*tclk} {0.3+44.5*lsb} {6.25*tclk+1n} {0.3+57.5*lsb}
+ {7.25*tclk} {0.3+57.5*lsb} {7.25*tclk+1n} {0.3+70.5*lsb}
+ {8.25*tclk} {0.3+70.5*lsb} {8.25*tclk+1n} {0.3+83.5*lsb}
+ {9.25*tclk} {0.3+83.5*lsb} {9.25*tclk+1n} {0.3+96.5*lsb}
+ {10.25*tclk} {0.3+96.5*lsb} {10.25*tclk+1n} {0.3+108.5*lsb}
+ {11.25*tclk} {0.3+108.5*lsb} {11.25*tclk+1n} {0.3+121.5*lsb}
+ {12.25*tclk} {0.3+121.5*lsb} {12.25*tclk+1n} {0.3+134.5*lsb}
+ {13.25*tclk} {0.3+134.5*lsb} {13.25*tclk+1n} {0.3+147.5*lsb}
+ {14.25*tclk} {0.3+147.5*lsb} {14.25*tclk+1n} {0.3+160.5*lsb}
+ {15.25*tclk} {0.3+160.5*lsb} {15.25*tclk+1n} {0.3+172.5*lsb}
+ {16.25*tclk} {0.3+172.5*lsb} {16.25*tclk+1n} {0.3+185.5*lsb}
+ {17.25*tclk} {0.3+185.5*lsb} {17.25*tclk+1n} {0.3+198.5*lsb}
+ {18.25*tclk} {0.3+198.5*lsb} {18.25*tclk+1n} {0.3+211.5*lsb}
+ {19.25*tclk} {0.3+211.5*lsb} {19.25*tclk+1n} {0.3+224.5*lsb}
+ {20.25*tclk} {0.3+224.5*lsb} {20.25*tclk+1n} {0.3+236.5*lsb}
+ {21.25*tclk} {0.3+236.5*lsb} {21.25*tclk+1n} {0.3+249.5*lsb})

.include benches/staircase.inc
.end
