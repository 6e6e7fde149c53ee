Fine ladder, n switches, tap levels against the ideal division of a segment
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vrefl=0.375 vrefh=1.225 tclk=50e-9
.param step={(vrefh-vrefl)/34}
.param seg=0 tap=1

.include ../spice/fine_ladder_n.spice

* COARSE TAPS
* Taps 8 to 18 of the coarse ladder, where the switches are weakest, through 1 ohm each
vc0 cs0 0 {vrefl+8*step}
rc0 cs0 c0 1
vc1 cs1 0 {vrefl+9*step}
rc1 cs1 c1 1
vc2 cs2 0 {vrefl+10*step}
rc2 cs2 c2 1
vc3 cs3 0 {vrefl+11*step}
rc3 cs3 c3 1
vc4 cs4 0 {vrefl+12*step}
rc4 cs4 c4 1
vc5 cs5 0 {vrefl+13*step}
rc5 cs5 c5 1
vc6 cs6 0 {vrefl+14*step}
rc6 cs6 c6 1
vc7 cs7 0 {vrefl+15*step}
rc7 cs7 c7 1
vc8 cs8 0 {vrefl+16*step}
rc8 cs8 c8 1
vc9 cs9 0 {vrefl+17*step}
rc9 cs9 c9 1
vc10 cs10 0 {vrefl+18*step}
rc10 cs10 c10 1

* SELECTS
* Segment seg is selected by its bottom switch and the top switch one tap up, or its own
* top switch while tap 0 is read.
vseg0 seg0 0 {seg==0 ? vdd : 0}
vseg1 seg1 0 {seg==1 ? vdd : 0}
vseg2 seg2 0 {seg==2 ? vdd : 0}
vseg3 seg3 0 {seg==3 ? vdd : 0}
vseg4 seg4 0 {seg==4 ? vdd : 0}
vseg5 seg5 0 {seg==5 ? vdd : 0}
vseg6 seg6 0 {seg==6 ? vdd : 0}
vseg7 seg7 0 {seg==7 ? vdd : 0}
vseg8 seg8 0 {seg==8 ? vdd : 0}
vseg9 seg9 0 {seg==9 ? vdd : 0}
vtop0 top0 0 {(tap==0 ? seg==0 : seg==-1) ? vdd : 0}
vtop1 top1 0 {(tap==0 ? seg==1 : seg==0) ? vdd : 0}
vtop2 top2 0 {(tap==0 ? seg==2 : seg==1) ? vdd : 0}
vtop3 top3 0 {(tap==0 ? seg==3 : seg==2) ? vdd : 0}
vtop4 top4 0 {(tap==0 ? seg==4 : seg==3) ? vdd : 0}
vtop5 top5 0 {(tap==0 ? seg==5 : seg==4) ? vdd : 0}
vtop6 top6 0 {(tap==0 ? seg==6 : seg==5) ? vdd : 0}
vtop7 top7 0 {(tap==0 ? seg==7 : seg==6) ? vdd : 0}
vtop8 top8 0 {(tap==0 ? seg==8 : seg==7) ? vdd : 0}
vtop9 top9 0 {(tap==0 ? seg==9 : seg==8) ? vdd : 0}
vtop10 top10 0 {(tap==0 ? seg==10 : seg==9) ? vdd : 0}
vtap0 tap0 0 {tap==0 ? vdd : 0}
vtap1 tap1 0 {tap==1 ? vdd : 0}
vtap2 tap2 0 {tap==2 ? vdd : 0}
vtap3 tap3 0 {tap==3 ? vdd : 0}
vtap4 tap4 0 {tap==4 ? vdd : 0}
vtap5 tap5 0 {tap==5 ? vdd : 0}
vtap6 tap6 0 {tap==6 ? vdd : 0}
vtap7 tap7 0 {tap==7 ? vdd : 0}
vtap8 tap8 0 {tap==8 ? vdd : 0}
vtap9 tap9 0 {tap==9 ? vdd : 0}
vtap10 tap10 0 {tap==10 ? vdd : 0}
vtap11 tap11 0 {tap==11 ? vdd : 0}
vtap12 tap12 0 {tap==12 ? vdd : 0}
vtap13 tap13 0 {tap==13 ? vdd : 0}
vtap14 tap14 0 {tap==14 ? vdd : 0}
vtap15 tap15 0 {tap==15 ? vdd : 0}
vtap16 tap16 0 {tap==16 ? vdd : 0}
vtap17 tap17 0 {tap==17 ? vdd : 0}
vtap18 tap18 0 {tap==18 ? vdd : 0}
vtap19 tap19 0 {tap==19 ? vdd : 0}
vtap20 tap20 0 {tap==20 ? vdd : 0}
vtap21 tap21 0 {tap==21 ? vdd : 0}
vtap22 tap22 0 {tap==22 ? vdd : 0}
vtap23 tap23 0 {tap==23 ? vdd : 0}
vtap24 tap24 0 {tap==24 ? vdd : 0}
vtap25 tap25 0 {tap==25 ? vdd : 0}
vtap26 tap26 0 {tap==26 ? vdd : 0}
vtap27 tap27 0 {tap==27 ? vdd : 0}
vtap28 tap28 0 {tap==28 ? vdd : 0}
vtap29 tap29 0 {tap==29 ? vdd : 0}
vtap30 tap30 0 {tap==30 ? vdd : 0}
vtap31 tap31 0 {tap==31 ? vdd : 0}

* LADDER AND BUFFER GATE
xfine c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 out 0 top0 top1 top2 top3 top4 top5 top6 top7 top8 top9 top10 fine_ladder_n
cgate out 0 40f

.control
set num_threads=1
let error_worst = 0
foreach seg 0 9
  foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    alterparam seg = $seg
    alterparam tap = $tap
    reset
    op
    let low = v(cs$seg)
    if $seg = 0
      let high = v(cs1)
    else
      let high = v(cs10)
    end
    let ideal = low+$tap/32*(high-low)
    let error = abs(v(out)-ideal)/((high-low)/32)
    if error > error_worst
      let error_worst = error
      set error_where = "segment $seg tap $tap"
    end
  end
end
echo "worst tap at $error_where"
let tap_error_lsb = error_worst
print tap_error_lsb
.endc
.end
