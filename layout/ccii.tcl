# ccii conveyor layout

# set device sizes (um) from the conveyor's schematic
set pair_w 4
set pair_l 1
set bias_w 4
set bias_l 4
set diode_n_w 0.42
set diode_n_l 6.7
set mirror_n_w 2
set mirror_n_l 2
set casc_n_w 4
set casc_n_l 0.5
set hold_n_w 0.42
set hold_n_l 0.15
set out_n_w 5.4
set out_n_l 4.3
set outc_n_w 10
set outc_n_l 2
set zn_n_w 8.3
set zn_n_l 4.15
set src_p_w 4
set src_p_l 2
set diode_p_w 0.42
set diode_p_l 4.2
set vbq_p_w 4.6
set vbq_p_l 2.26
set casc_p_w 4
set casc_p_l 0.5
set out_p_w 15.8
set out_p_l 2.26
set outc_p_w 16
set outc_p_l 4
set zn_p_w 27.4
set zn_p_l 3.92
set pseudo_w 0.42
set pseudo_l 12
set hold_p_w 1
set hold_p_l 0.35
set coupling_w 19
set coupling_l 19
set supply_cap_w 41
set supply_cap_l 41
set miller_w 15
set miller_l 15
set miller_res_l 200
set miller_res_pieces 8
set lag_res_l 170
set lag_res_pieces 8
set lag_p_res_l 105
set lag_p_res_pieces 6

# set track pitch and clearances around a row
set pitch 0.5
set tap_gap 0.45
set track_gap 1.0
set bar_gap 0.9

# open a clean build folder
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag *.gds] { file delete $old }
drc off
snap internal
load ccii -silent

# paint rectangles and vias, in um
proc internal {v} { return [expr {round($v / 0.005)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1,$x2)}]] [internal [expr {min($y1,$y2)}]] \
        [internal [expr {max($x1,$x2)}]] [internal [expr {max($y1,$y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.15}] [expr {$x + 0.18}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.19}] [expr {$x + 0.2}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.2}] [expr {$x + 0.21}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc mcon {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# stack vias from m1 up to m3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# measure one layer of a generated cell, in its own um
proc local_bbox {def layer {area {}}} {
    load $def -silent
    select clear
    if {$area eq {}} {
        select top cell
    } else {
        box values {*}[lmap v $area {internal $v}]
    }
    select area $layer
    set found [select bbox]
    select clear
    load ccii -silent
    return [lmap v $found {expr {$v * 0.005}}]
}

# record wires for the clash check
set wires {}
proc wire {layer net x1 y1 x2 y2} {
    global wires
    rect $layer $x1 $y1 $x2 $y2
    lappend wires [list $layer $net [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}

# define a band: one row of devices on diffusion bottom y, m2 tracks above and gate bars below
proc band {name kind body y height tracks bars} {
    global band pitch tap_gap track_gap bar_gap
    set band($name,kind) $kind
    set band($name,body) $body
    set band($name,y) $y
    set band($name,tracks) $tracks
    set band($name,bars) $bars
    set band($name,x1) 1e9
    set band($name,x2) -1e9
    set band($name,tap) [expr {$y + $height + $tap_gap}]
    set band($name,track0) [expr {$y + $height + $track_gap}]
    set band($name,bar0) [expr {$y - $bar_gap}]
    set band($name,last) [expr {$band($name,track0) + ([llength $tracks] - 1) * $pitch}]
}

# stack a band's lowest bar gap above the previous band's top track
proc above {previous bars gap} {
    global band pitch bar_gap
    return [expr {$band($previous,last) + $gap + ([llength $bars] - 1) * $pitch + $bar_gap}]
}

# find a net's track (t) or bar (b) in a band
proc level {name which net} {
    global band pitch
    set list [expr {$which eq "t" ? $band($name,tracks) : $band($name,bars)}]
    set index 0
    foreach nets $list {
        if {[lsearch -exact $nets $net] >= 0} {
            if {$which eq "t"} {
                return [expr {$band($name,track0) + $index * $pitch}]
            }
            return [expr {$band($name,bar0) - $index * $pitch}]
        }
        incr index
    }
    error "net $net has no $which level in band $name"
}

# stretch a net's track or bar segment to x
proc reach {name which net x} {
    global segment
    set key $name,$which,$net
    set y [level $name $which $net]
    if {[info exists segment($key)]} {
        lassign $segment($key) y0 x1 x2
        set segment($key) [list $y [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        set segment($key) [list $y $x $x]
    }
    return $y
}

# place a transistor: strips names the net of each source or drain strip from the left, gates the
# net of each finger; x is the first gate's left edge and the diffusion sits on the band's y
proc device {name type w l nf x bandname strips gates} {
    global band
    if {[llength $strips] != $nf + 1 || [llength $gates] != $nf} {
        error "$name: $nf fingers need [expr {$nf + 1}] strips and $nf gates"
    }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 topc 0 botc 1
    set def [instance list celldef $name]
    set gate_layer [dict get {nfet_01v8 nfet nfet_01v8_lvt nfetlvt pfet_01v8 pfet pfet_01v8_lvt pfetlvt} $type]
    lassign [local_bbox $def *] bx1 by1 bx2 by2
    lassign [local_bbox $def $gate_layer] gx1 gy1 gx2 gy2
    set dx [expr {$x - $gx1}]
    set dy [expr {$band($bandname,y) - $gy1}]
    select cell $name
    move to [internal [expr {$bx1 + $dx}]]i [internal [expr {$by1 + $dy}]]i
    select clear
    lassign [local_bbox $def m1 [list [expr {$bx1 - 1}] [expr {$gy1 + 0.01}] [expr {$bx2 + 1}] [expr {$gy2 - 0.01}]]] sx1 sy1 sx2 sy2
    lassign [local_bbox $def m1 [list [expr {$bx1 - 1}] [expr {$by1 - 1}] [expr {$bx2 + 1}] [expr {$gy1 - 0.01}]]] px1 py1 px2 py2
    set band($bandname,x1) [expr {min($band($bandname,x1), $sx1 + $dx - 0.5)}]
    set band($bandname,x2) [expr {max($band($bandname,x2), $sx2 + $dx + 0.5)}]
    set top [expr {$gy2 + $dy}]
    set strip_pitch [expr {($sx2 - $sx1 - 0.23) / $nf}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend xs [expr {$sx1 + $dx + 0.115 + $i * $strip_pitch}]
    }

    # raise strips to their tracks, tapping the body where its strips cross the tap
    foreach net $strips sx $xs {
        set y [reach $bandname t $net $sx]
        rect m1 [expr {$sx - 0.13}] [expr {$top - 0.2}] [expr {$sx + 0.13}] [expr {$y + 0.18}]
        via1 $sx $y
        if {$net eq $band($bandname,body)} {
            mcon $sx $band($bandname,tap)
        }
    }

    # drop gates to their bars
    set pad_top [expr {$py2 + $dy}]
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        set y [reach $bandname b [lindex $gates $i] $gx]
        rect m1 [expr {$gx - 0.13}] $pad_top [expr {$gx + 0.13}] [expr {$y - 0.18}]
        via1 $gx $y
    }
}

# tie a tap to its body track where no body strip crosses it
proc tap_tie {bandname x} {
    global band
    set y [reach $bandname t $band($bandname,body) $x]
    set band($bandname,x1) [expr {min($band($bandname,x1), $x - 0.3)}]
    set band($bandname,x2) [expr {max($band($bandname,x2), $x + 0.3)}]
    mcon $x $band($bandname,tap)
    rect m1 [expr {$x - 0.13}] [expr {$band($bandname,tap) - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    via1 $x $y
}

# draw a band's tap strip over its width
proc tap {bandname} {
    global band
    set y $band($bandname,tap)
    set x1 $band($bandname,x1)
    set x2 $band($bandname,x2)
    if {$band($bandname,kind) eq "n"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
    }
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# paint every track and bar segment
proc segments {} {
    global segment
    foreach key [lsort [array names segment]] {
        lassign [split $key ,] bandname which net
        lassign $segment($key) y x1 x2
        wire m2 $net [expr {$x1 - 0.2}] [expr {$y - 0.15}] [expr {$x2 + 0.2}] [expr {$y + 0.15}]
    }
}

# run an m3 trunk at x through levels, each {band t|b} or a plain y
proc trunk {net x levels} {
    set ys {}
    foreach level $levels {
        if {[llength $level] == 2} {
            set y [reach {*}$level $net $x]
            via2 $x $y
        } else {
            set y $level
        }
        lappend ys $y
    }
    wire m3 $net [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# run m4 at y from a trunk at x1 to x2; no via at x2 where it meets m4 (a capacitor's top plate)
proc jog {net y x1 x2 {plate 0}} {
    via3 $x1 $y
    if {!$plate} { via3 $x2 $y }
    wire m4 $net [expr {min($x1,$x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1,$x2) + 0.2}] [expr {$y + 0.2}]
}

# place a generated passive with its origin at x y
proc passive {name type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    set def [instance list celldef $name]
    lassign [local_bbox $def *] bx1 by1 bx2 by2
    select cell $name
    move to [internal [expr {$bx1 + $x}]]i [internal [expr {$by1 + $y}]]i
    select clear
    return $def
}

# chain equal poly segments in series; returns the two free top pads
proc resistor {name type w l pieces x y} {
    set def [passive $name $type $x $y w $w l [expr {double($l) / $pieces}] nx $pieces guard 0]
    lassign [local_bbox $def m1 {-100 0 100 100}] px1 py1 px2 py2
    set step [expr {$w + 0.48}]
    set first [expr {$x + $px1 + ($w - 0.1) / 2.0}]
    set top [expr {$y + $py2 - 1.05}]
    set bottom [expr {$y - $py2 + 1.05}]
    for {set i 0} {$i < $pieces - 1} {incr i} {
        set end [expr {$i % 2 == 0 ? $bottom : $top}]
        rect m1 [expr {$first + $i * $step}] [expr {$end - 0.5}] [expr {$first + ($i + 1) * $step}] [expr {$end + 0.5}]
    }
    return [list [list $first $top] [list [expr {$first + ($pieces - 1) * $step}] $top]]
}

# place a mim capacitor; returns its top plate box
proc mim {name w l x y} {
    set def [passive $name cap_mim_m3_1 $x $y w $w l $l lmin 1 wmin 1]
    lassign [local_bbox $def mimcap] cx1 cy1 cx2 cy2
    return [list [expr {$x + $cx1}] [expr {$y + $cy1}] [expr {$x + $cx2}] [expr {$y + $cy2}]]
}

# label a port on metal
proc pin {name index layer x y} {
    box values [internal [expr {$x - 0.2}]] [internal [expr {$y - 0.2}]] [internal [expr {$x + 0.2}]] [internal [expr {$y + 0.2}]]
    label $name c $layer
    select area labels
    port make $index
    select clear
}

# count shorts and spacing faults between recorded wires of different nets
proc check_wires {} {
    global wires
    set space {m2 0.14 m3 0.3 m4 0.3}
    set n [llength $wires]
    set bad 0
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $wires $i] layer net x1 y1 x2 y2
        set gap [expr {[dict get $space $layer] - 1e-6}]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $wires $j] other_layer other u1 v1 u2 v2
            if {$other_layer ne $layer || $other eq $net} continue
            if {$u1 < $x2 + $gap && $x1 < $u2 + $gap && $v1 < $y2 + $gap && $y1 < $v2 + $gap} {
                puts "wire clash on $layer: $net [list $x1 $y1 $x2 $y2] and $other [list $u1 $v1 $u2 $v2]"
                incr bad
            }
        }
    }
    return $bad
}

# place the bias mirror and the zn nmos mirror
set bars {{IB dnm} {VSS vcp}}
band bias n VSS 0 [expr {max($bias_w / 2.0, $zn_n_w / 4.0)}] {{VSS} {IB} {tail} {vbp} {vbq} {vcp} {nm} {nn}} $bars
device XNB nfet_01v8 [expr {$bias_w / 2.0}] $bias_l 13 2 bias \
    {VSS VSS IB VSS tail VSS vbp VSS tail VSS vbq VSS vcp vcp} \
    {VSS IB IB IB IB IB IB IB IB IB IB IB vcp}
device XNM nfet_01v8 [expr {$zn_n_w / 4.0}] $zn_n_l 8 62 bias \
    {VSS nm VSS nn VSS nn VSS nm VSS} {dnm dnm dnm dnm dnm dnm dnm dnm}

# place small nmos and the first input pair row
set bars {{vcn} {d2 Y} {HOLD X} {f1}}
band pair1 n VSS [above bias $bars 0.7] [expr {max($mirror_n_w, $casc_n_w / 2.0)}] \
    {{VSS} {vcn f1} {hm tail} {vbq f2} {s1} {s2} {ota} {d2}} $bars
device XB6 nfet_01v8 $diode_n_w $diode_n_l 1 3 pair1 {vcn VSS} {vcn}
device XNH nfet_01v8_lvt $hold_n_w $hold_n_l 1 13 pair1 {hm vbq} {HOLD}
device XN12 nfet_01v8 $mirror_n_w $mirror_n_l 2 16 pair1 {s1 VSS s2} {d2 d2}
device XNC1 nfet_01v8 [expr {$casc_n_w / 2.0}] $casc_n_l 2 23 pair1 {s1 ota s1} {vcn vcn}
device XNC2 nfet_01v8 [expr {$casc_n_w / 2.0}] $casc_n_l 2 27 pair1 {s2 d2 s2} {vcn vcn}

# place the input pair, ABBA over two rows with a shorted dummy at each end
device XPAIRA nfet_01v8_lvt [expr {$pair_w / 4.0}] $pair_l 6 48 pair1 \
    {f1 f1 tail f2 tail f1 f1} {f1 Y X X Y f1}
set bars {{X} {Y} {f2}}
band pair2 n VSS [above pair1 $bars 0.7] [expr {$pair_w / 4.0}] {{VSS} {f1} {tail} {f2}} $bars
device XPAIRB nfet_01v8_lvt [expr {$pair_w / 4.0}] $pair_l 6 48 pair2 \
    {f2 f2 tail f1 tail f2 f2} {f2 X Y Y X f2}

# place the output nmos and its copies, common centroid with dummies; blank bars keep the lag node otaz light
set bars {{ota} {} {otaz} {} {VSS}}
band outn n VSS [above pair2 $bars 0.7] [expr {$out_n_w / 4.0}] {{VSS} {no} {nz1} {nz2} {nz3} {nr}} $bars
device XNO nfet_01v8 [expr {$out_n_w / 4.0}] $out_n_l 22 1.5 outn \
    {VSS VSS no VSS nz1 VSS nz2 VSS nz3 VSS nr VSS nr VSS nz3 VSS nz2 VSS nz1 VSS no VSS VSS} \
    {VSS ota ota otaz otaz otaz otaz otaz otaz otaz otaz otaz otaz otaz otaz otaz otaz otaz otaz ota ota VSS}

# place the nmos output cascodes
set bars {{vcn}}
set sources {no nz1 nz2 nz3 nm nr nn}
set drains {X ZP1 ZP2 ZP3 dnm dpm ZN}
band cascn n VSS [above outn $bars 0.7] [expr {$outc_n_w / 2.0}] [list {VSS} $sources $drains] $bars
foreach name {XNOC XNZC1 XNZC2 XNZC3 XNMC XNRC XNNC} s $sources d $drains x {8 22 36 50 64 78 92} {
    device $name nfet_01v8 [expr {$outc_n_w / 2.0}] $outc_n_l 2 $x cascn [list $s $d $s] {vcn vcn}
}

# place the pmos output cascodes
set bars {{vcp}}
set sources {po pz1 pz2 pz3 pr pm pn}
set drains {X ZP1 ZP2 ZP3 dnm dpm ZN}
band cascp p VDD [above cascn $bars 2.5] [expr {$outc_p_w / 2.0}] [list {VDD} $sources $drains] $bars
foreach name {XPOC XPZC1 XPZC2 XPZC3 XPRC XPMC XPNC} s $sources d $drains x {5 19 33 47 61 75 89} {
    device $name pfet_01v8_lvt [expr {$outc_p_w / 2.0}] $outc_p_l 2 $x cascp [list $s $d $s] {vcp vcp}
}

# place the output pmos and its copies, common centroid with dummies, and the zn pmos mirror; blank bars keep
# the copies' lag node qfgz light
set bars {{qfg dpm} {} {qfgz} {} {VDD}}
band outp p VDD [above cascp $bars 0.7] [expr {max($out_p_w, $zn_p_w) / 4.0}] \
    {{VDD} {po} {pz1} {pz2} {pz3} {pr} {pm} {pn}} $bars
device XPO pfet_01v8_lvt [expr {$out_p_w / 4.0}] $out_p_l 22 2 outp \
    {VDD VDD po VDD pz1 VDD pz2 VDD pz3 VDD pr VDD pr VDD pz3 VDD pz2 VDD pz1 VDD po VDD VDD} \
    {VDD qfg qfg qfgz qfgz qfgz qfgz qfgz qfgz qfgz qfgz qfgz qfgz qfgz qfgz qfgz qfgz qfgz qfgz qfg qfg VDD}
device XPM pfet_01v8 [expr {$zn_p_w / 4.0}] $zn_p_l 8 62 outp \
    {VDD pm VDD pn VDD pn VDD pm VDD} {dpm dpm dpm dpm dpm dpm dpm dpm}

# place the pmos sources, folded cascodes and pmos bias diodes; blank tracks keep f1 and f2 apart
set bars {{vbp vcp vbq} {VDD vcn}}
set y [above outp $bars 0.7]
band biasp p VDD $y [expr {max($src_p_w, $vbq_p_w) / 2.0}] \
    {{VDD} {vbp} {} {f1} {} {vcn} {vcp} {} {f2} {} {ota} {d2} {vbq}} $bars
device XPB pfet_01v8_lvt [expr {$src_p_w / 2.0}] $src_p_l 13 2 biasp \
    {VDD VDD f1 VDD f2 VDD vbp VDD f2 VDD f1 VDD vcn vcn} \
    {VDD vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vcn}
device XPC1 pfet_01v8_lvt [expr {$casc_p_w / 2.0}] $casc_p_l 2 35 biasp {f1 ota f1} {vcp vcp}
device XPC2 pfet_01v8_lvt [expr {$casc_p_w / 2.0}] $casc_p_l 2 38.5 biasp {f2 d2 f2} {vcp vcp}
device XB4 pfet_01v8_lvt $diode_p_w $diode_p_l 1 42 biasp {vcp VDD} {vcp}
device XB8 pfet_01v8_lvt [expr {$vbq_p_w / 2.0}] $vbq_p_l 2 48.5 biasp {VDD vbq VDD} {vbq vbq}

# place the pseudo-resistor and hold switch; their tracks clear the pmos bias tracks they cross
set bars {{qfg HOLDB}}
band island p vbq $y [expr {$band(biasp,last) - $band(biasp,y) - $track_gap + $pitch}] {{vbq} {qfg} {hm}} $bars
device XPS pfet_01v8_lvt $pseudo_w $pseudo_l 1 62 island {qfg vbq} {qfg}
device XPH pfet_01v8_lvt $hold_p_w $hold_p_l 2 78 island {qfg hm vbq} {HOLDB HOLDB}

# tie taps that no body strip crosses
tap_tie pair2 46
tap_tie cascn 5
tap_tie cascp 2

# run the supplies
set bottom -3
set top [expr {$band(island,last) + 3.0}]
trunk VSS -1 [list $bottom {bias b} {bias t} {pair1 t} {outn b} {outn t} {cascn t}]
trunk VSS 46.5 {{bias t} {pair2 t} {outn t}}
trunk VDD -1 [list {cascp t} {outp b} {outp t} {biasp b} {biasp t} $top]

# run bias, hold and input nets
trunk IB 8 [list $bottom {bias b} {bias t}]
trunk HOLD 13 [list $bottom {pair1 b}]
trunk Y 51 [list $bottom {pair1 b} {pair2 b}]
trunk HOLDB 79 [list {island b} $top]
trunk tail 50 {{bias t} {pair1 t} {pair2 t}}
trunk vbp 28.5 {{bias t} {biasp b} {biasp t}}
trunk vcp 41 {{bias t} {bias b} {cascp b} {biasp b} {biasp t}}
trunk vcn 30.5 {{pair1 t} {pair1 b} {cascn b} {biasp b} {biasp t}}
trunk vbq 45 {{bias t} {pair1 t} {biasp b} {biasp t} {island t}}
trunk hm 13.5 {{pair1 t} {island t}}

# run the folded cascode
trunk f1 48.5 {{pair1 b} {pair1 t} {pair2 t} {biasp t}}
trunk f2 56.5 {{pair1 t} {pair2 b} {pair2 t} {biasp t}}
trunk d2 27 {{pair1 b} {pair1 t} {biasp t}}

# take X from the input pair up to the cascodes, across on m4
set y_x 31
trunk X 54 [list {pair1 b} {pair2 b} $y_x]
trunk X 15.5 [list $y_x {cascn t} {cascp t}]
via3 54 $y_x

# run the outputs and the copies' mirrors
trunk ZP1 23.6 {{cascn t} {cascp t}}
trunk ZP2 37.6 {{cascn t} {cascp t}}
trunk ZP3 55 {{cascn t} {cascp t}}
trunk ZN 93.6 {{cascn t} {cascp t}}
trunk dnm 65.6 {{bias b} {cascn t} {cascp t}}
trunk dpm 79.6 {{cascn t} {cascp t} {outp b}}
foreach net {no nz1 nz2 nz3 nr} x {11.5 22.5 36.5 50.5 77} {
    trunk $net $x {{outn t} {cascn t}}
}
foreach net {nm nn} x {67.5 91} {
    trunk $net $x {{bias t} {cascn t}}
}
foreach net {po pz1 pz2 pz3 pr pm pn} x {12.5 20 39 47.5 61.5 75.5 88} {
    trunk $net $x {{cascp t} {outp t}}
}

# place the miller and lag resistors and the three capacitors; the supply capacitor is two
# halves because the generator stops at 30 um
set y_ota 35
set y_coupling 66
set y_qfg [expr {$top - 2.0}]
trunk ota 34 [list {pair1 t} {outn b} {biasp t} $y_ota $y_coupling]
trunk qfg 58 [list {outp b} {island b} {island t} $y_qfg]
lassign [resistor XRC res_high_po_0p69 0.69 $miller_res_l $miller_res_pieces 110.5 15] rc_x rc_xc
lassign [resistor XRG res_high_po_0p35 0.35 $lag_res_l $lag_res_pieces 119 15] rg_ota rg_otaz
lassign [resistor XRGP res_high_po_0p35 0.35 $lag_p_res_l $lag_p_res_pieces -12 52] rgp_qfgz rgp_qfg
set half_w [expr {$supply_cap_w / sqrt(2)}]
set half_l [expr {$supply_cap_l / sqrt(2)}]
lassign [mim XCC $miller_w $miller_l 113.5 45] cc_x1 cc_y1 cc_x2 cc_y2
lassign [mim XCQV1 $half_w $half_l 140.5 14.5] low_x1 low_y1 low_x2 low_y2
lassign [mim XCQV2 $half_w $half_l 140.5 45.5] high_x1 high_y1 high_x2 high_y2
lassign [mim XCQ $coupling_w $coupling_l 140.5 73.5] cq_x1 cq_y1 cq_x2 cq_y2

# join X to the miller resistor's first pad
lassign $rc_x x y
jog X $y_x 15.5 $x
wire m3 X [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y_x + 0.2}]
stack $x $y

# join xc from the miller resistor to the miller capacitor's bottom plate
lassign $rc_xc x y
set cc_x [expr {($cc_x1 + $cc_x2) / 2.0}]
stack $x $y
wire m3 xc [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$cc_y1 - 1.6}]
wire m3 xc [expr {min($x, $cc_x) - 0.2}] [expr {$cc_y1 - 2.0}] [expr {max($x, $cc_x) + 0.2}] [expr {$cc_y1 - 1.6}]
wire m3 xc [expr {$cc_x - 0.2}] [expr {$cc_y1 - 2.0}] [expr {$cc_x + 0.2}] [expr {$cc_y1 + 0.5}]

# join ota to the lag resistor and up into the miller capacitor's top plate
lassign $rg_ota x y
rect m1 [expr {$x - 0.13}] [expr {$y - 0.5}] [expr {$x + 0.13}] [expr {$y + 0.5}]
stack $x $y
via3 $x $y
wire m4 ota [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y_ota + 0.2}]
jog ota $y_ota 34 $x 1
wire m4 ota [expr {$cc_x - 0.2}] [expr {$y_ota - 0.2}] [expr {$cc_x + 0.2}] [expr {($cc_y1 + $cc_y2) / 2.0}]

# join otaz from its bar to the lag resistor's last pad
lassign $rg_otaz x y
rect m1 [expr {$x - 0.13}] [expr {$y - 0.5}] [expr {$x + 0.13}] [expr {$y + 0.5}]
via1 $x $y
set y_otaz [reach outn b otaz $x]
wire m2 otaz [expr {$x - 0.15}] $y_otaz [expr {$x + 0.15}] $y

# join the pmos lag resistor's pads to the qfgz and qfg bars at the cell's left edge
foreach net {qfgz qfg} pad [list $rgp_qfgz $rgp_qfg] {
    lassign $pad x y
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.5}] [expr {$x + 0.13}] [expr {$y + 0.5}]
    stack $x $y
    set y_bar [reach outp b $net $x]
    via2 $x $y_bar
    wire m3 $net [expr {$x - 0.2}] [expr {$y_bar - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# join qfg to the coupling capacitor's top plate and ota to its bottom plate
set cq_x [expr {($cq_x1 + $cq_x2) / 2.0}]
jog qfg $y_qfg 58 $cq_x 1
jog ota $y_coupling 34 [expr {$cq_x1 - 1.5}]
wire m3 ota [expr {$cq_x1 - 1.7}] [expr {$y_coupling - 0.2}] [expr {$cq_x1 + 0.5}] [expr {$y_coupling + 0.2}]

# join the supply capacitor's top plates to qfg and its bottom plates to the vdd track
wire m4 qfg [expr {$cq_x - 1}] [expr {$high_y2 - 1}] [expr {$cq_x + 1}] [expr {$cq_y1 + 1}]
wire m4 qfg [expr {$cq_x - 1}] [expr {$low_y2 - 1}] [expr {$cq_x + 1}] [expr {$high_y1 + 1}]
set y_vdd [reach outp t VDD [expr {$high_x1 - 1.5}]]
via2 [expr {$high_x1 - 1.5}] $y_vdd
wire m3 VDD [expr {$high_x1 - 1.7}] [expr {$high_y2 - 1.0}] [expr {$high_x1 + 0.5}] [expr {$y_vdd + 0.2}]
wire m3 VDD [expr {$high_x1 - 0.3}] [expr {$low_y2 - 1}] [expr {$high_x1 + 0.3}] [expr {$high_y1 + 1}]

# label the ports
set y_out [expr {([level cascn t X] + [level cascp t X]) / 2.0}]
pin VDD 1 m3 -1 $top
pin VSS 2 m3 -1 $bottom
pin IB 3 m3 8 $bottom
pin HOLD 4 m3 13 $bottom
pin HOLDB 5 m3 79 $top
pin Y 6 m3 51 $bottom
pin X 7 m3 15.5 $y_out
pin ZP1 8 m3 23.6 $y_out
pin ZP2 9 m3 37.6 $y_out
pin ZP3 10 m3 55 $y_out
pin ZN 11 m3 93.6 $y_out

# paint the segments and stop on any clash
segments
set clashes [check_wires]
if {$clashes > 0} {
    puts stderr "ccii layout: $clashes wire clashes, no layout written"
    exit 1
}

# draw the taps and wells; the vbq well holds the pseudo-resistor and the hold switch
foreach name {bias pair1 pair2 outn cascn cascp outp biasp island} { tap $name }
set well_bottom [expr {$band(cascp,y) - 1.0}]
set well_split [expr {$band(outp,tap) + 0.6}]
set well_top [expr {$band(biasp,tap) + 0.6}]
rect nwell [expr {$band(cascp,x1) - 1.0}] $well_bottom [expr {max($band(cascp,x2), $band(outp,x2)) + 1.0}] $well_split
rect nwell [expr {$band(biasp,x1) - 1.0}] $well_split [expr {$band(biasp,x2) + 0.6}] $well_top
rect nwell [expr {$band(island,x1) - 0.6}] [expr {$band(island,y) - 0.6}] [expr {$band(island,x2) + 0.6}] [expr {$band(island,tap) + 0.6}]

# write the layout before the check, whose drc style changes the gds output
save ccii
gds write ccii.gds
puts "ccii layout: build/layout/ccii.gds"

# run magic's full drc
select top cell
drc style drc(full)
drc check
drc catchup
puts "ccii layout: [drc list count total] magic drc errors"
foreach {why boxes} [drc listall why] {
    puts "  $why: [llength $boxes] at [lindex $boxes 0]"
}
quit -noprompt
