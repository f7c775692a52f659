* Converter staircase at code edges
.param vdd=1.8 fclk=5e6
.param tclk={1/fclk} lsb={1.2/256} tstop={27*tclk}

* level k sits 0.05 LSB above the lower edge of its code, so a transfer more than 1.05 LSB
* below ideal reads two codes low there
* The codes follow the centre staircase's, with 64, 128, 192 and 229 in place of 70, 134, 198
* and 236, and the post script lists them. Each level changes a quarter period after the
* falling edge that sampled the one before.
vlevel level 0 pwl(
+ 0 {0.3+6.05*lsb}
+ {3.25*tclk} {0.3+6.05*lsb} {3.25*tclk+1n} {0.3+19.05*lsb}
+ {4.25*tclk} {0.3+19.05*lsb} {4.25*tclk+1n} {0.3+32.05*lsb}
+ {5.25*tclk} {0.3+32.05*lsb} {5.25*tclk+1n} {0.3+44.05*lsb}
+ {6.25*tclk} {0.3+44.05*lsb} {6.25*tclk+1n} {0.3+57.05*lsb}
+ {7.25*tclk} {0.3+57.05*lsb} {7.25*tclk+1n} {0.3+64.05*lsb}
+ {8.25*tclk} {0.3+64.05*lsb} {8.25*tclk+1n} {0.3+83.05*lsb}
+ {9.25*tclk} {0.3+83.05*lsb} {9.25*tclk+1n} {0.3+96.05*lsb}
+ {10.25*tclk} {0.3+96.05*lsb} {10.25*tclk+1n} {0.3+108.05*lsb}
+ {11.25*tclk} {0.3+108.05*lsb} {11.25*tclk+1n} {0.3+121.05*lsb}
+ {12.25*tclk} {0.3+121.05*lsb} {12.25*tclk+1n} {0.3+128.05*lsb}
+ {13.25*tclk} {0.3+128.05*lsb} {13.25*tclk+1n} {0.3+147.05*lsb}
+ {14.25*tclk} {0.3+147.05*lsb} {14.25*tclk+1n} {0.3+160.05*lsb}
+ {15.25*tclk} {0.3+160.05*lsb} {15.25*tclk+1n} {0.3+172.05*lsb}
+ {16.25*tclk} {0.3+172.05*lsb} {16.25*tclk+1n} {0.3+185.05*lsb}
+ {17.25*tclk} {0.3+185.05*lsb} {17.25*tclk+1n} {0.3+192.05*lsb}
+ {18.25*tclk} {0.3+192.05*lsb} {18.25*tclk+1n} {0.3+211.05*lsb}
+ {19.25*tclk} {0.3+211.05*lsb} {19.25*tclk+1n} {0.3+224.05*lsb}
+ {20.25*tclk} {0.3+224.05*lsb} {20.25*tclk+1n} {0.3+229.05*lsb}
+ {21.25*tclk} {0.3+229.05*lsb} {21.25*tclk+1n} {0.3+249.05*lsb})

.include benches/staircase.inc
.end
