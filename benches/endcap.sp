uttile_endcap between its supplies
.param vdd=1.2

* supply
* The source carries the operating point and, for the AC run, a unit signal, so one source gives both figures.
vdd vdd 0 dc {vdd} ac 1

* cell under test
xendcap vdd 0 uttile_endcap

.control
* DC current from VDD to VSS
op
let leakage_pa = -i(vdd) * 1e12
print leakage_pa

* capacitance between the rails
* The source's current is -j w C for a capacitance C, so C is its imaginary part over -w.
let frequency = 1e6
ac lin 1 $&frequency $&frequency
let capacitance_ff = -imag(i(vdd)) / (2 * pi * real(frequency)) * 1e15
print capacitance_ff
.endc
.end
