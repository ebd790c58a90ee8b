* A sine source sets no breakpoint where it starts, so the solver would step across the LO and RF
* starts with its longest step. A corner of these sources puts a breakpoint at each start.
vlo_start lo_start 0 pwl(0 0 {lo_delay} 0 {lo_delay+1p} 1)
rlo_start lo_start 0 1k
vrf_start rf_start 0 pwl(0 0 {rf_delay} 0 {rf_delay+1p} 1)
rrf_start rf_start 0 1k
