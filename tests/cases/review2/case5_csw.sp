* case5_csw.sp: review 2, case 5 helper. Small-signal capacitance at the drain of the switch
* cell (device drain + Csh) with the gate at 0 V, at 2.45 GHz, against the drain voltage: the
* C_s that the class-E load sees from the cell. C = -Im(I(VD))/(2*pi*f0) for 1 V AC.
* Switch: netlist/classe_lv_sw.spice (sg13_lv_nmos w=250u l=0.13u ng=50 + Csh 0.120 pF), tt.
* Run in build/review2/RUN/ with the kit's .spiceinit beside it: PDK=ihp-sg13g2 ngspice -b deck.sp

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../../netlist/classe_lv_sw.spice

VD D 0 dc 0.36 ac 1
VG G 0 0
XSW D G 0 classe_lv_sw

.control
set num_threads=1
* csw_pf_at_0_36 is at VPA = 0.36 V (the figure the Makefile uses for C_s)
foreach vd 0 0.36 0.6 1.0 1.5
  alter VD dc = $vd
  ac lin 1 2.45e9 2.45e9
  let c_pf = -imag(i(VD))/(2*pi*2.45e9)*1e12
  echo "csw_pf_at_$vd = $&c_pf"
end
.endc

.end
