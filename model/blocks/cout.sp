model run: output capacitor
* ============================================================================
* cout.sp: capacitance of the 200 pF bank at 1.2 V
* ============================================================================
.include header.spice
.include cout.spice

vo    vout  0     dc 1.2 ac 1
xcout vout 0 cout

.control
set num_threads=1
ac lin 1 100k 100k
let cout_bank_f = abs(imag(i(vo)))/(2*pi*100e3)
print cout_bank_f
.endc
.end
