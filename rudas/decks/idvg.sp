* rudas <<TITLE>>
* Id-Vg of one transistor of the kit's models at |Vds| = <<VDS>> V, with its threshold shifted by
* the instance parameter DELVTRAND; VT is the gate voltage where |Id| reaches the given current.
.include "<<MODEL>>"
.temp <<TEMP>>

vd d 0 <<VDS_SIGNED>>
vg g 0 0
<<DEVICE>>

.control
dc vg 0 <<VG_END>> <<VG_STEP>>
let id = abs(i(vd))
meas dc vt find v(g) when id=<<CURRENT>>
.endc
.end
