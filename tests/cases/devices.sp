* switch device data: threshold, triode conductance and capacitances against source-body voltage
* sizing/devices.tcl runs it once a process corner, with the corner's .lib line in front. The devices are
* single fingers of the widths in their names, with drain and source regions 0.29 um long as the switch draws
* them. A row gives the device, the temperature, vsb, vt (V), the conductance at 10 mV across with the gate
* -0.1, 0, 0.05, 0.1, 0.2, 0.4 and 0.6 V above vt (S), the gate capacitance 0.6 V above vt, and at vgs = 0 with
* 0.25 V on the drain the drain junction capacitance and the gate capacitance (F). Gate capacitances come from a
* 1 MHz ac run, because the model's cgg leaves out the overlap and fringe.
xn15w042 dn15w042 gn15w042 sn15w042 bn15w042 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdn15w042 dn15w042 0 0.01
vgn15w042 gn15w042 0 dc 1 ac 1
vsn15w042 sn15w042 0 0
vbn15w042 bn15w042 0 0
xn15w100 dn15w100 gn15w100 sn15w100 bn15w100 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdn15w100 dn15w100 0 0.01
vgn15w100 gn15w100 0 dc 1 ac 1
vsn15w100 sn15w100 0 0
vbn15w100 bn15w100 0 0
xn15w250 dn15w250 gn15w250 sn15w250 bn15w250 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
vdn15w250 dn15w250 0 0.01
vgn15w250 gn15w250 0 dc 1 ac 1
vsn15w250 sn15w250 0 0
vbn15w250 bn15w250 0 0
xn15w500 dn15w500 gn15w500 sn15w500 bn15w500 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
vdn15w500 dn15w500 0 0.01
vgn15w500 gn15w500 0 dc 1 ac 1
vsn15w500 sn15w500 0 0
vbn15w500 bn15w500 0 0
xn35w100 dn35w100 gn35w100 sn35w100 bn35w100 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdn35w100 dn35w100 0 0.01
vgn35w100 gn35w100 0 dc 1 ac 1
vsn35w100 sn35w100 0 0
vbn35w100 bn35w100 0 0
xp35w100 dp35w100 gp35w100 sp35w100 bp35w100 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdp35w100 dp35w100 0 -0.01
vgp35w100 gp35w100 0 dc -1 ac 1
vsp35w100 sp35w100 0 0
vbp35w100 bp35w100 0 0
xp35w400 dp35w400 gp35w400 sp35w400 bp35w400 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
vdp35w400 dp35w400 0 -0.01
vgp35w400 gp35w400 0 dc -1 ac 1
vsp35w400 sp35w400 0 0
vbp35w400 bp35w400 0 0
.control
set noaskquit
set width = 256
* Each op makes a new plot that does not see the vectors of the last, so figures are kept as variables.
foreach tc -40 27 85
  option temp = $tc

  * nfets
  foreach dev n15w042 n15w100 n15w250 n15w500 n35w100
    foreach vsb 0 0.1 0.2 0.3 0.4 0.5 0.6
      alter vb$dev dc = -$vsb
      alter vd$dev dc = 0.01
      alter vg$dev dc = 1.0
      op
      let vt = @m.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vth]
      set vt = "$&vt"
      set conductance = ""
      foreach vov -0.1 0 0.05 0.1 0.2 0.4 0.6
        alter vg$dev dc = $vt + $vov
        op
        let g = @m.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[gds]
        set conductance = "$conductance $&g"
      end
      ac lin 1 1e6 1e6
      let cgg = abs(imag(i(vg$dev))) / (2 * pi * 1e6)
      set cgg = "$&cgg"
      alter vd$dev dc = 0.25
      alter vg$dev dc = 0
      op
      let cjd = @m.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[capbd]
      set cjd = "$&cjd"
      ac lin 1 1e6 1e6
      let cgoff = abs(imag(i(vg$dev))) / (2 * pi * 1e6)
      set cgoff = "$&cgoff"
      echo "row $dev $tc $vsb $vt $conductance $cgg $cjd $cgoff"
      destroy all
    end
  end

  * pfets, every voltage mirrored
  foreach dev p35w100 p35w400
    foreach vsb 0 0.1 0.2 0.3 0.4 0.5 0.6
      alter vb$dev dc = $vsb
      alter vd$dev dc = -0.01
      alter vg$dev dc = -1.0
      op
      let vt = abs(@m.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vth])
      set vt = "$&vt"
      set conductance = ""
      foreach vov -0.1 0 0.05 0.1 0.2 0.4 0.6
        alter vg$dev dc = -($vt + $vov)
        op
        let g = @m.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[gds]
        set conductance = "$conductance $&g"
      end
      ac lin 1 1e6 1e6
      let cgg = abs(imag(i(vg$dev))) / (2 * pi * 1e6)
      set cgg = "$&cgg"
      alter vd$dev dc = -0.25
      alter vg$dev dc = 0
      op
      let cjd = @m.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[capbd]
      set cjd = "$&cjd"
      ac lin 1 1e6 1e6
      let cgoff = abs(imag(i(vg$dev))) / (2 * pi * 1e6)
      set cgoff = "$&cgoff"
      echo "row $dev $tc $vsb $vt $conductance $cgg $cjd $cgoff"
      destroy all
    end
  end
end
.endc
.end
