tap block bench
* ------------------------------------------------------------------------------
* tap.sp    tap margins and DAC span in the schematic core
* ------------------------------------------------------------------------------
* The schematic array sits in the whole core on its board, so every tap sees
* the bias, line levels and loads of the part. The extracted array has no
* device names, which the saturation margins need. Calibration codes are
* parameters; the defaults are the typical-corner codes of the static
* controls, and make tap-margins sets each corner's own.

.include build/dev/header_tt.spice
.include cells/parray_up.spice
.include cells/parray_dn.spice
.include cells/line.spice
.include cells/balun.spice
.include cells/out_stage.spice
.include cells/term_far.spice
.include cells/term_far_strap.spice
.include cells/term_near.spice
.include cells/detector.spice
.include cells/strongarm.spice
.include cells/cal_ref.spice
.include cells/cal_strobe.spice
.include cells/bias.spice
.include cells/tap.spice
.include cells/tap_dac.spice
.include benches/board.spice

.param zq=14 lq=18 lqf=14 lqr=14
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

* ------------------------------------------------------------------------------
* Supply and source
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vsrc  src   0 dc 0 ac 1

* ------------------------------------------------------------------------------
* Calibration codes
* ------------------------------------------------------------------------------
vzq0   zq0   0 {vdd*bit(zq, 1)}
vzq1   zq1   0 {vdd*bit(zq, 2)}
vzq2   zq2   0 {vdd*bit(zq, 4)}
vzq3   zq3   0 {vdd*bit(zq, 8)}
vzq4   zq4   0 {vdd*bit(zq, 16)}
vlq0   lq0   0 {vdd*bit(lq, 1)}
vlq1   lq1   0 {vdd*bit(lq, 2)}
vlq2   lq2   0 {vdd*bit(lq, 4)}
vlq3   lq3   0 {vdd*bit(lq, 8)}
vlq4   lq4   0 {vdd*bit(lq, 16)}
vlqf0  lqf0  0 {vdd*bit(lqf, 1)}
vlqf1  lqf1  0 {vdd*bit(lqf, 2)}
vlqf2  lqf2  0 {vdd*bit(lqf, 4)}
vlqf3  lqf3  0 {vdd*bit(lqf, 8)}
vlqf4  lqf4  0 {vdd*bit(lqf, 16)}
vlqr0  lqr0  0 {vdd*bit(lqr, 1)}
vlqr1  lqr1  0 {vdd*bit(lqr, 2)}
vlqr2  lqr2  0 {vdd*bit(lqr, 4)}
vlqr3  lqr3  0 {vdd*bit(lqr, 8)}
vlqr4  lqr4  0 {vdd*bit(lqr, 16)}

* ------------------------------------------------------------------------------
* Taps and DACs
* ------------------------------------------------------------------------------
* every DAC starts at full scale and every tap off
ven0  en0   0 0
ven1  en1   0 0
ven2  en2   0 0
ven3  en3   0 0
ven4  en4   0 0
ven5  en5   0 0
ven6  en6   0 0
ven7  en7   0 0
vd0   d0    0 {vdd}
vd1   d1    0 {vdd}
vd2   d2    0 {vdd}
vd3   d3    0 {vdd}
vd4   d4    0 {vdd}
vd5   d5    0 {vdd}
vd6   d6    0 {vdd}
vd7   d7    0 {vdd}
vd8   d8    0 {vdd}
vd9   d9    0 {vdd}
vd10  d10   0 {vdd}
vd11  d11   0 {vdd}
vd12  d12   0 {vdd}
vd13  d13   0 {vdd}
vd14  d14   0 {vdd}
vd15  d15   0 {vdd}
vd16  d16   0 {vdd}
vd17  d17   0 {vdd}
vd18  d18   0 {vdd}
vd19  d19   0 {vdd}
vd20  d20   0 {vdd}
vd21  d21   0 {vdd}
vd22  d22   0 {vdd}
vd23  d23   0 {vdd}
vd24  d24   0 {vdd}
vd25  d25   0 {vdd}
vd26  d26   0 {vdd}
vd27  d27   0 {vdd}
vd28  d28   0 {vdd}
vd29  d29   0 {vdd}
vd30  d30   0 {vdd}
vd31  d31   0 {vdd}

* ------------------------------------------------------------------------------
* Strobes and modes
* ------------------------------------------------------------------------------
vdeten det_en   0 0
vcalm  cal_mode 0 0
vcalc  cal_clk  0 0
vtrmc  trim_clk 0 0
vclk   clk      0 0
vsc0   sc0      0 0
vsc1   sc1      0 {vdd}
vsc2   sc2      0 {vdd}
vsc3   sc3      0 0

.control
set num_threads=1
op
let supply = v(vdd)
set hi = $&supply

* codes as the sources set them
foreach group zq lq lqf lqr
  let code = (v({$group}0) + 2*v({$group}1) + 4*v({$group}2) + 8*v({$group}3) + 16*v({$group}4)) / supply
  echo "cal_{$group} = $&code"
end

* ------------------------------------------------------------------------------
* Saturation margins
* ------------------------------------------------------------------------------
* Vds - Vdsat in mV of tap k while it is on, every DAC at full scale. The dump
* cascodes conduct only while their own tap is off, so those of tap k + 1 are
* read in the same run.
foreach k 0 1 2 3 4 5 6 7
  let next = ($k + 1) % 8
  set next = $&next
  alter ven{$k} dc = $hi
  op

  let dac_min = 10
  foreach unit u0 u1a u1b u2a u2b u2c u2d u3a u3b u3c u3d u3e u3f u3g u3h
    let margin = @m.xcore.xarray.xdac{$k}.x{$unit}.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xarray.xdac{$k}.x{$unit}.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < dac_min
      let dac_min = margin
    end
  end
  let tail_min = @m.xcore.xarray.xdac{$k}.xmb.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xarray.xdac{$k}.xmb.msky130_fd_pr__nfet_01v8[vdsat]

  let pair_min = 10
  foreach device xm1 xm2
    let margin = @m.xcore.xarray.xtap{$k}.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xarray.xtap{$k}.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < pair_min
      let pair_min = margin
    end
  end

  let on_min = 10
  foreach device xm3 xm4
    let margin = @m.xcore.xarray.xtap{$k}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcore.xarray.xtap{$k}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    if margin < on_min
      let on_min = margin
    end
  end

  let off_min = 10
  foreach device xm5 xm6
    let margin = @m.xcore.xarray.xtap{$next}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcore.xarray.xtap{$next}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    if margin < off_min
      let off_min = margin
    end
  end

  let tail_ma = (@m.xcore.xarray.xtap{$k}.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xarray.xtap{$k}.xm2.msky130_fd_pr__nfet_01v8[id]) * 1e3
  let dac_mv = dac_min * 1e3
  let tail_mv = tail_min * 1e3
  let pair_mv = pair_min * 1e3
  let on_mv = on_min * 1e3
  let off_mv = off_min * 1e3
  let tail_v = v(xcore.xarray.tail{$k})
  echo "tap{$k}_dac_margin_mv = $&dac_mv"
  echo "tap{$k}_tail_margin_mv = $&tail_mv"
  echo "tap{$k}_pair_margin_mv = $&pair_mv"
  echo "tap{$k}_cascode_on_margin_mv = $&on_mv"
  echo "tap{$next}_cascode_off_margin_mv = $&off_mv"
  echo "tap{$k}_tail_v = $&tail_v"
  echo "tap{$k}_tail_ma = $&tail_ma"
  alter ven{$k} dc = 0
  destroy all
end

* ------------------------------------------------------------------------------
* Gain against code
* ------------------------------------------------------------------------------
* Tap k alone on, its DAC stepped from 0 to 15 with the other DACs at full
* scale. The span and the largest step are taken over codes 1 to 14, the range
* that a search may end in without raising fault.
foreach k 0 1 2 3 4 5 6 7
  alter ven{$k} dc = $hi
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach i 0 1 2 3
      let idx = 4*$k + $i
      let level = (floor($code/2^$i) % 2) * $hi
      alter vd$&idx dc = $&level
    end
    ac lin 1 4e9 4e9
    let gain = db(v(out_p)-v(out_n)) + 3
    echo "tap{$k}_code{$code}_db = $&gain"
    if $code = 1
      set first = $&gain
      set largest = 0
    end
    if $code > 1 & $code < 15
      let step = abs(gain - $previous)
      if step > $largest
        set largest = $&step
      end
    end
    if $code = 14
      let span = gain - $first
      echo "tap{$k}_span_db = $&span"
      echo "tap{$k}_step_db = $largest"
    end
    set previous = $&gain
    destroy all
  end
  foreach i 0 1 2 3
    let idx = 4*$k + $i
    alter vd$&idx dc = $hi
  end
  alter ven{$k} dc = 0
end
echo "tap finished"
.endc

.end
