switch finger second simulation
* ==========================================================================================
* second_simulation.sp: the device table's figures by other analyses
* ==========================================================================================

.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@

* drain charge: the drain ramps from 0 to the peak with the gate at 0 V
VD1 d1 0 pwl(0 0 5n @VPK@ 6n @VPK@)
XM1 d1 0 0 0 sg13_lv_nmos w=@W@u l=@L@u ng=@NG@

* gate charge: the gate ramps from 0 to VDD with the drain at 0 V
VG2 g2 0 pwl(0 0 5n @VDD@ 6n @VDD@)
XM2 0 g2 0 0 sg13_lv_nmos w=@W@u l=@L@u ng=@NG@

* small-signal drain capacitance at the drain supply: a 20 mV step about it
VD4 d4 0 pwl(0 @VLOW@ 5n @VHIGH@ 6n @VHIGH@)
XM4 d4 0 0 0 sg13_lv_nmos w=@W@u l=@L@u ng=@NG@

* DC sweeps: transfer at the saturation drain voltage, output near 0 V
VD3 d3 0 dc @VSAT@
VG3 g3 0 dc 0
XM3 d3 g3 0 0 sg13_lv_nmos w=@W@u l=@L@u ng=@NG@

.control
set num_threads=1

tran 1p 5n
meas tran qd integ i(VD1) from=0 to=5n
meas tran qg integ i(VG2) from=0 to=5n
meas tran qs integ i(VD4) from=0 to=5n
let cds = -qd / @VPK@ / @NG@
let cgg = -qg / @VDD@ / @NG@
echo "cds_q = $&cds"
echo "cgg = $&cgg"
let cds_vpa = -qs / (@VHIGH@ - @VLOW@) / @NG@
echo "cds_ac_vpa = $&cds_vpa"

dc VG3 0 @VDD@ 0.01
let id = -i(VD3) / @NG@
meas dc imax_low find id at=@VGSLOW@
meas dc imax_high find id at=@VDD@
echo "imax_low = $&imax_low"
echo "imax_high = $&imax_high"

alter VG3 dc = @VGSLOW@
dc VD3 0 0.1 0.01
let idl = -i(VD3) / @NG@
meas dc i40 find idl at=0.04
meas dc i60 find idl at=0.06
let ron_low = 0.02 / (i60 - i40)
echo "ron_low = $&ron_low"

* drain current at the table's threshold, at the drain supply
alter VG3 dc = @VTH@
alter VD3 dc = @VPA@
op
let ith = -i(VD3) / @NG@
echo "i_at_vth = $&ith"
.endc

.end
