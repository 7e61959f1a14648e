series inductor deck
* ==========================================================================================
* q_series.sp: Q of the series inductor at 2.45 GHz
* ==========================================================================================

.include @MODEL@

* 1 A AC drive, so v(a) is Z
Idrive 0 a  dc 0 ac 1
Xind   a 0  ind_series l=@L@

.control
set num_threads=1
set numdgt=10
ac lin 1 2.45e9 2.45e9
let reactance = imag(v(a))
let q = imag(v(a))/real(v(a))
print reactance
print q
.endc

.end
