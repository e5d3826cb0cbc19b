model run: Miller capacitor and nulling resistor
* ============================================================================
* miller.sp: series impedance from VOUT to the gate
* ============================================================================
.include header.spice
.include cells.spice

vo    vout  0     dc 1.2 ac 1
vg    gate  0     dc 0.8
xmil  vout gate 0 miller

.control
set num_threads=1
ac lin 1 10k 10k
let cc_f = abs(1/(2*pi*10e3*imag(1/i(vg))))
print cc_f
ac lin 1 1meg 1meg
let rz_ohm = abs(real(1/i(vg)))
print rz_ohm
.endc
.end
