garbled inductor deck
* ==========================================================================================
* garbled.sp: a series inductor line that ngspice cannot read
* ==========================================================================================

.include @MODEL@

Idrive 0 a  dc 0 ac 1
Xind   a 0  ind_series l={3.86n

.control
set num_threads=1
set numdgt=10
ac lin 1 2.45e9 2.45e9
let q = imag(v(a))/real(v(a))
print q
.endc

.end
