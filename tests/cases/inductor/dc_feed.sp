feed inductor DC deck
* ==========================================================================================
* dc_feed.sp: DC resistance of the feed inductor
* ==========================================================================================

.include @MODEL@

* 1 A DC, so v(a) is R
Idrive 0 a  dc 1
Xind   a 0  ind_feed l=@L@ rdc_frac=@RDC_FRAC@

.control
set num_threads=1
set numdgt=10
op
let resistance = v(a)
print resistance
.endc

.end
