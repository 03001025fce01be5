PIAQ model: DC transfer of the column buffer on the output bus
* ============================================================================
* benches/model/buffer.sp    Buffer output against its input
* ============================================================================

.include $ROOT/benches/inc/array.sp

Vdd     vdd       0  {vdd}
Vref    vref_src  0  1.2
Rref    vref_src  vref  1k
Ibias   0  ibias  1u
Vin     in_src    0  1.0
Rin     in_src    in  1k
Vlow    low_src   0  0
Vhigh   high_src  0  {vctrl}
Rpd     low_src   pd     1k
Rpd_n   high_src  pd_n   1k

Xbuf    vdd 0 in out vbp pd pd_n piaq_colbuf
Xbias   vdd 0 ibias vref pd pd_n vbn vbp vpark piaq_bias
Xarr    vdd 0 col out vbn vpark pd pd_n vref piaq_array
Vcm     vcm_src   0  1.6
Rcm     vcm_src   col  1k
* COL is held here and carries no charge, so the column's quads are left off.

.option noopiter

.control
set num_threads=1
let level = 0.2
while level < 1.905
  alter vin dc = $&level
  op
  let out_v = v(out)
  echo "buffer_in_v = $&level"
  echo "buffer_out_v = $&out_v"
  let level = level + 0.05
end
.endc

.end
