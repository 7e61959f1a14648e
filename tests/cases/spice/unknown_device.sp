failing deck
* ==========================================================================================
* unknown_device.sp: names a device that no library holds
* ==========================================================================================

.lib cornerMOSlv.lib mos_tt
V1 d 0 dc 0.36
XM1 d 0 0 0 sg13_lv_nmos_nokit w=5u l=0.13u

.control
set num_threads=1
op
echo "good = 1.5"
.endc

.end
