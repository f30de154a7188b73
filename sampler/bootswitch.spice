* bootstrapped input switch: S1 in its tub, its boot capacitor and the loop that boosts its gate in track
.subckt bootswitch in out hold vdd vss
* input switch, body at its input
xs1 in g out in vdd sampler_s1
* boot capacitor
xboot ct cb vss sampler_boot
* precharge to vdd in hold, off in track because its gate follows the boosted node
xprecharge vdd ct g vss ct sampler_precharge
* boosted node onto the gate in track
xpass ct g hold vss ct sampler_pass
* gate and bottom plate to vss in hold
xpulldown g vss hold vss vss sampler_pulldown
xdischarge cb vss hold vss vss sampler_discharge
* bottom plate onto the input in track
xfollow cb in g vss vss sampler_follow
.ends bootswitch
