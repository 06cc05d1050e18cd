detector device sweeps against temperature
* ---------------------------------------------------------------------------
* detector_dc.sp          detector devices at 0, 27 and 70 C
* ---------------------------------------------------------------------------

* The process corner comes from corner.spice in the working folder.
.include corner.spice

* threshold diode and comparator input, sizes as in pgdet
vtop    top     0       1.5
itop    pdiode  0       dc 10n
xpdiode pdiode  pdiode  top     top     sg13_hv_pmos w=1.25u l=6u ng=1 m=1
inmos   0       ndiode  dc 10n
xndiode ndiode  ndiode  0       0       sg13_hv_nmos w=1.25u l=6u ng=1 m=1

* sink while pg is low, five 30 um segments as one device, gate on the rail
vref    ref     0       1.3
vsink   sink    0       0.6
xsink   sink    ref     0       0       sg13_hv_nmos w=0.3u l=150u ng=1 m=1

.control
foreach temp 0 27 70
  option temp=$temp
  foreach current 3n 10n 30n
    alter itop dc=$current
    alter inmos dc=$current
    op
    let vsg_p = 1.5 - v(pdiode)
    let vgs_n = v(ndiode)
    let stack = vsg_p + vgs_n
    echo "temp_c = $temp current = $current vsg_p_v = $&vsg_p vgs_n_v = $&vgs_n stack_v = $&stack"
  end
  foreach rail 1.0 1.3 1.8
    alter vref dc=$rail
    op
    let isink = -i(vsink) * 1e9
    echo "temp_c = $temp rail_v = $rail isink_na = $&isink"
  end
end
.endc
.end
