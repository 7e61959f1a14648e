feed inductor deck
* ==========================================================================================
* q_feed.sp: Q of the feed inductor at 2.45 GHz
* ==========================================================================================

.include @MODEL@

* 1 A AC drive, so v(a) is Z
Idrive 0 a  dc 0 ac 1
Xind   a 0  ind_feed l=@L@ rdc_frac=@RDC_FRAC@

.control
set num_threads=1
set numdgt=10
ac lin 1 2.45e9 2.45e9
let q = imag(v(a))/real(v(a))
print q
.endc

.end
