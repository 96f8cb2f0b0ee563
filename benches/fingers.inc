* the dta of every finger of Mhot and Mref in the extracted core, as lists $mhot and $mref
* In: $core, the core's instance path with a trailing dot (xana.xcore.). A dot would be taken
* into a variable's name, so the path's pieces are joined as $pre$finger$dta.
.include ../build/extracted/ptd_core_temps_fingers.inc
set pre = @n.$core
set dta = .nsg13_hv_nmos[dta]
set mhot = ( )
foreach finger $mhot_fingers
  set mhot = ( $mhot $pre$finger$dta )
end
set mref = ( )
foreach finger $mref_fingers
  set mref = ( $mref $pre$finger$dta )
end
