* bench harness: supplies, clock, reference current, reset and output loads around tinfoil_steer

.subckt ts_harness nd0 nd1 nd2 nd3 nd4 nd5 nd6 nd7 outp outn cal_done class0 class1 class_flag
+ vdda vddd
+ vdd=1.8 range_ma=2 tramp=10n trst=40n trange=1 tclk=0 rboard=0.5

* board supplies
* Each supply ramps from zero through the regulator's output resistance rboard.
Vsa nsa 0 PWL(0 0 {tramp} {vdd})
Rsa nsa bsa {rboard}
Vsd nsd 0 PWL(0 0 {tramp} {vdd})
Rsd nsd bsd {rboard}
Xpkg bsa bsd vdda vssa vddd vssd ts_package

* reset
* rst_n stays low until both supplies are above 1.7 V.
* After its release at trst, rst_n follows the logic supply, as a power-on
* reset does, with a 0.2 ns edge.
Brst nrst 0 V = v(nsd) * min(max((time - {trst})/0.2n, 0), 1)
Rrst nrst rst_n 1k

* 200 MHz clock, rising edges at 5 ns multiples from tclk, 100 ps edges
Vclk nclk 0 PULSE(0 {vdd} {tclk} 100p 100p 2.4n 5n)
Rclk nclk clk 50

* range select, dropped to the 1 mA range at trange
Vrng nrng 0 PWL(0 {(range_ma > 1.5) ? vdd : 0} {trange} {(range_ma > 1.5) ? vdd : 0} {trange+1n} 0)
Rrng nrng range2 1k

* reference current drawn out of the pin, with the source's own impedance
Iref iref 0 50u
Rref iref 0 1meg
Cref iref 0 1p

* data through the driving gates' impedance
Rd0 nd0 d0 50
Rd1 nd1 d1 50
Rd2 nd2 d2 50
Rd3 nd3 d3 50
Rd4 nd4 d4 50
Rd5 nd5 d5 50
Rd6 nd6 d6 50
Rd7 nd7 d7 50

* device under test
Xdut vdda vssa vddd vssd clk d0 d1 d2 d3 d4 d5 d6 d7 range2 rst_n iref
+ outp outn cal_done class0 class1 class_flag tinfoil_steer

* half the board's logic supply, the threshold for timing measurements
Rhalf1 bsd half 100k
Rhalf2 half 0 100k

* output loads, 50 ohm and 2 pF per side
Rlp outp 0 50
Clp outp 0 2p
Rln outn 0 50
Cln outn 0 2p
Clc cal_done 0 5f
Cl0 class0 0 5f
Cl1 class1 0 5f
Clf class_flag 0 5f
.ends ts_harness

* board decoupling and package, from the regulator's side of each board supply to the die
.subckt ts_package bsa bsd vdda vssa vddd vssd

* board decoupling
* 200 pF on each supply with its own 0.5 nH and 0.1 ohm
Lba bsa nba 0.5n
Rba nba mba 0.1
Cba mba 0 200p
Lbd bsd nbd 0.5n
Rbd nbd mbd 0.1
Cbd mbd 0 200p

* package
* 1 nH and 0.1 ohm in every supply and ground pin. The two grounds return separately to the
* board's ground, node 0, which also holds the loads and every source.
Lpa bsa pa 1n
Rpa pa vdda 0.1
Lpsa vssa psa 1n
Rpsa psa 0 0.1
Lpd bsd pd 1n
Rpd pd vddd 0.1
Lpsd vssd psd 1n
Rpsd psd 0 0.1
.ends ts_package
