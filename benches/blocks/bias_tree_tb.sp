* bias_tree sink current on vbn, enable high, iref 50 uA, both ranges

.param range=0

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 50u
venable enable vss {vdd}
vhilin hilin vss {range*vdd}

xdut iref vbn vbp vg_a vg_b hilin enable vsw vdd vss bias_tree

* switch-gate bias, divider and clamp as in lo_balun
xr_top vdd vsw vss rhigh w=4u l=2u m=1 b=0
xr_bottom vsw vss vss rhigh w=4u l=5.98u m=1 b=0
xclamp_top vsw vsw clamp_mid vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xclamp_bottom clamp_mid clamp_mid vss vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1

* sink unit on vbn with its drain at 0.6 V, beside the balun and follower sinks
vunit unit vss 0.6
xunit unit vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vsinks sinks vss 0.5
xcg_sink sinks vbn vss vss sg13_lv_nmos w=80u l=0.5u ng=40 m=1
xcs_sink sinks vbn vss vss sg13_lv_nmos w=80u l=0.5u ng=40 m=1
xsink_p sinks vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=4 m=1
xsink_n sinks vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=4 m=1

* bleed, limiter and balun sources on vbp
vsources sources vss 0.6
xbleed_fixed sources vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 m=1
xlimiter_source sources vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 m=1
xbalun_source sources vbp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 m=1

* transconductor groups on vg_a and vg_b. Their 1 kohm feeds carry no current and are
* left out, because an rppd into gates alone leaves its inner node singular at the
* operating point.
vtail tail vss 0.5
xgm_a tail vg_a vss vss sg13_lv_nmos w=100u l=0.13u ng=10 m=1
xgm_b tail vg_b vss vss sg13_lv_nmos w=60u l=0.13u ng=6 m=1

.control
set num_threads=1
save i(vunit) v(vbn) v(vbp) v(vg_a) v(vg_b) v(vsw)

foreach range 0 1
  alterparam range = $range
  reset
  op
  let sink_ua = -1e6*i(vunit)
  let vbn_v = v(vbn)
  let vg_a_v = v(vg_a)
  let vg_b_v = v(vg_b)
  let vbp_v = v(vbp)
  let vsw_v = v(vsw)
  if $range = 0
    echo "sink_ua = $&sink_ua"
    echo "vbn_v = $&vbn_v"
    echo "vbp_v = $&vbp_v"
    echo "vsw_v = $&vsw_v"
    echo "vg_b_v = $&vg_b_v"
    echo "vg_a_hg_v = $&vg_a_v"
  else
    echo "vg_a_hl_v = $&vg_a_v"
  end
  destroy all
end
.endc

.end
