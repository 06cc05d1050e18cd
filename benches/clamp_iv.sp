clamp I-V sweep, 1.8 to 3.0 V
* ---------------------------------------------------------------------------
* clamp_iv.sp             clamp current against a held rail
* ---------------------------------------------------------------------------

* The corner (models, passives, temperature) comes from corner.spice in the
* working folder, so that one deck serves every corner of the recorded sweep.
.include corner.spice
.include ../../xschem/clamp.spice

* held rail
vrail   vstore 0 dc 3.0
xclamp  vstore 0 clamp

.control
dc vrail 1.8 3.0 0.01
let iclamp = -i(vrail)

* figures
let last      = length(iclamp) - 1
let i_1v8_na  = iclamp[0] * 1e9
let i_2v0_na  = iclamp[20] * 1e9
let i_2v4_na  = iclamp[60] * 1e9
let i_3v0_ua  = iclamp[last] * 1e6
let ratio     = i_3v0_ua * 1e3 / i_1v8_na
let top_vds_v = v(vstore)[last] - v(xclamp.n1)[last]
let mid_vds_v = v(xclamp.n1)[last] - v(xclamp.n2)[last]
let low_vds_v = v(xclamp.n2)[last]
let rail_v    = v(vstore)[last]
echo "rail_v    = $&rail_v"
echo "i_1v8_na  = $&i_1v8_na"
echo "i_2v0_na  = $&i_2v0_na"
echo "i_2v4_na  = $&i_2v4_na"
echo "i_3v0_ua  = $&i_3v0_ua"
echo "ratio     = $&ratio"
echo "top_vds_v = $&top_vds_v"
echo "mid_vds_v = $&mid_vds_v"
echo "low_vds_v = $&low_vds_v"

* table
wrdata clamp_iv.txt iclamp
.endc
.end
