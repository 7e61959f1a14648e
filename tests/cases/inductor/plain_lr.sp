plain inductor deck
* ==========================================================================================
* plain_lr.sp: Q of a plain L and R at 2.45 GHz
* ==========================================================================================

* 1 A AC drive, so v(a) is Z
Idrive 0     a      dc 0 ac 1
Lplain a     inner  @L@
Rplain inner 0      @R@

.control
set num_threads=1
set numdgt=10
ac lin 1 2.45e9 2.45e9
let q = imag(v(a))/real(v(a))
print q
.endc

.end
