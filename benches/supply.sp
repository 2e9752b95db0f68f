* supply: impedance of each supply at the die, through the package, with the decoupling inside the IP
* The leaf netlist is included for the decoupling's own configuration, which lists it.
.include $ROOT/build/xschem/ts_decap.spice
.include $ROOT/benches/harness.spice

.param rboard=0.5

* the regulator's output resistance to each board supply, an AC ground behind it
Vsa nsa 0 {vdd}
Rsa nsa bsa {rboard}
Vsd nsd 0 {vdd}
Rsd nsd bsd {rboard}
Xpkg bsa bsd vdda vssa vddd vssd ts_package

* decoupling as placed in tinfoil_steer
Xdecapd vddd vssd ts_decap
Xdecapa vdda vssa ts_decap

* 1 A of AC current between each supply and its ground, so the voltage is the impedance. The two
* domains share only the ideal board ground, so both are swept in one run.
Iprobed vssd vddd dc 0 ac 1
Iprobea vssa vdda dc 0 ac 1

.control
set num_threads=1
ac dec 200 1meg 3g
let zd = v(vddd) - v(vssd)
let za = v(vdda) - v(vssa)
let zre_d = real(zd)
let zim_d = imag(zd)
let zre_a = real(za)
let zim_a = imag(za)
* 17 significant digits: with the default 11, a breakpoint and the tiny step
* after it can print as one time, which the post-processing refuses.
set numdgt=16
set wr_singlescale
set wr_vecnames
wrdata impedance.txt zre_d zim_d zre_a zim_a
.endc
.end
