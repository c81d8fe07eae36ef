* postdiv_check: tile clock across ratio changes at 6 GHz
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include circuits/wires_1x.spice
.include circuits/postdiv.sp
.param vdd=0.70 kr=1.0 kc=1.0
.param pwosc=60p
.temp 25
.options method=trap
Vdd vdd 0 {vdd}
* osc: 166.667 ps period; the high time at vdd/2 is pwosc + 15 ps (set per run by the control section)
Vosc osc 0 pulse(0 {vdd} 0.05n 15p 15p {pwosc} 166.667p)
Vrstb rstb 0 pwl(0 0 0.300n 0 0.320n {vdd})
Vsel0 sel0 0 pwl(0 0 2.000n 0 2.020n {vdd} 4.500n {vdd} 4.520n 0 12.500n 0 12.520n {vdd} 24.500n {vdd} 24.520n 0 )
Vsel1 sel1 0 pwl(0 0 6.500n 0 6.520n {vdd} 10.500n {vdd} 10.520n 0 14.500n 0 14.520n {vdd} 17.000n {vdd} 17.020n
+ 0 29.000n 0 29.020n {vdd} )
Vgate gate 0 pwl(0 {vdd} 19.017n {vdd} 19.037n 0 20.017n 0 20.037n {vdd} 20.928n {vdd} 20.948n 0 21.994n 0
+ 22.014n {vdd} 22.839n {vdd} 22.859n 0 23.972n 0 23.992n {vdd} 25.517n {vdd} 25.537n 0 26.117n 0
+ 26.137n {vdd} 26.672n {vdd} 26.692n 0 27.306n 0 27.326n {vdd} 27.828n {vdd} 27.848n 0 28.494n 0
+ 28.514n {vdd} 31.517n {vdd} 31.537n 0 33.217n 0 33.237n {vdd} 34.739n {vdd} 34.759n 0 36.572n 0
+ 36.592n {vdd} 37.961n {vdd} 37.981n 0 39.928n 0 39.948n {vdd} )
X1 osc sel0 sel1 gate rstb clk_tile vdd 0 postdiv
Cl clk_tile 0 50f
Cw_osc osc 0 {cw}
Cw_sel0 sel0 0 {cw}
Cw_sel1 sel1 0 {cw}
Cw_gate gate 0 {cw}
Cw_rstb rstb 0 {cw}
Cw_clk clk_tile 0 {cw}
.control
set noaskquit
set minall = 1000
set leakall = 0
set restartall = 0
set powsum = 0
set runs_ok = 0
foreach duty 45 55
  let pw = $duty / 100 / 6e9 - 15e-12
  alterparam pwosc = $&pw
  reset
  tran 1p 42n 0 4p uic
  let tlast = time[length(time) - 1]
  if tlast > 41.99e-9
    let okn = $runs_ok + 1
    set runs_ok = "$&okn"
  end
  let vsup = v(vdd)[0]
  let vh = 0.5 * vsup
  let tosc = 1 / 6e9
  * spans: start, end and the faster ratio of each
  let segs = vector(13) * 0
  let sege = vector(13) * 0
  let segr = vector(13) * 0 + 1
  let segs[1] = 2.0e-9
  let segs[2] = 4.5e-9
  let segs[3] = 6.5e-9
  let segs[4] = 10.5e-9
  let segs[5] = 12.5e-9
  let segs[6] = 14.5e-9
  let segs[7] = 17.0e-9
  let segs[8] = 19.0e-9
  let segs[9] = 24.5e-9
  let segs[10] = 25.5e-9
  let segs[11] = 29.0e-9
  let segs[12] = 31.5e-9
  let j = 0
  while j < 12
    let sege[j] = segs[j + 1]
    let j = j + 1
  end
  let sege[12] = 1
  let segr[6] = 2
  let segr[7] = 2
  let segr[8] = 2
  let segr[12] = 4
  * gate pairs: off and on times, and the ratio in force
  let goff = vector(9) * 0
  let gon = vector(9) * 0
  let gr = vector(9) * 0
  let goff[0] = 19.017e-9
  let gon[0] = 20.017e-9
  let gr[0] = 2
  let goff[1] = 20.928e-9
  let gon[1] = 21.994e-9
  let gr[1] = 2
  let goff[2] = 22.839e-9
  let gon[2] = 23.972e-9
  let gr[2] = 2
  let goff[3] = 25.517e-9
  let gon[3] = 26.117e-9
  let gr[3] = 1
  let goff[4] = 26.672e-9
  let gon[4] = 27.306e-9
  let gr[4] = 1
  let goff[5] = 27.828e-9
  let gon[5] = 28.494e-9
  let gr[5] = 1
  let goff[6] = 31.517e-9
  let gon[6] = 33.217e-9
  let gr[6] = 4
  let goff[7] = 34.739e-9
  let gon[7] = 36.572e-9
  let gr[7] = 4
  let goff[8] = 37.961e-9
  let gon[8] = 39.928e-9
  let gr[8] = 4
  * steady windows for duty and period: /1, /2, /4
  let dws = vector(3) * 0
  let dwe = vector(3) * 0
  let dws[0] = 1.0e-9
  let dwe[0] = 2.0e-9
  let dws[1] = 3.2e-9
  let dwe[1] = 4.5e-9
  let dws[2] = 8.5e-9
  let dwe[2] = 10.5e-9
  let vv = v(clk_tile)
  let tt = time
  let n = length(tt)
  let st = 0
  if vv[0] > vh
    let st = 1
  end
  let tprev = 0
  let nc = 0
  let minp = 1000
  let tminp = 0
  let leak = 0
  let hs = vector(3) * 0
  let ls = vector(3) * 0
  let nh = vector(3) * 0
  let nl = vector(3) * 0
  let restarted = vector(9) * 0
  let i = 1
  while i < n
    let cross = 0
    if st = 0
      if vv[i] > vh
        let cross = 1
      end
    else
      if vv[i] < vh
        let cross = 1
      end
    end
    if cross = 1
      let tc = tt[i - 1] + (vh - vv[i - 1]) * (tt[i] - tt[i - 1]) / (vv[i] - vv[i - 1])
      if nc > 0
        let w = tc - tprev
        let rr = 4
        let j = 0
        while j < 13
          if segs[j] < tc
            if sege[j] > tprev
              if segr[j] < rr
                let rr = segr[j]
              end
            end
          end
          let j = j + 1
        end
        let pct = 100 * w / (rr * tosc)
        if pct < minp
          let minp = pct
          let tminp = tprev
        end
        let k = 0
        while k < 3
          if tprev >= dws[k]
            if tc <= dwe[k]
              if st = 1
                let hs[k] = hs[k] + w
                let nh[k] = nh[k] + 1
              else
                let ls[k] = ls[k] + w
                let nl[k] = nl[k] + 1
              end
            end
          end
          let k = k + 1
        end
      end
      if st = 0
        let g = 0
        while g < 9
          if tc > goff[g] + 2 * gr[g] * tosc + 0.1e-9
            if tc < gon[g]
              let leak = leak + 1
            end
          end
          if tc > gon[g]
            if tc < gon[g] + 3 * gr[g] * tosc + 0.2e-9
              let restarted[g] = 1
            end
          end
          let g = g + 1
        end
      end
      let st = 1 - st
      let tprev = tc
      let nc = nc + 1
    end
    let i = i + 1
  end
  let tminp_ns = tminp * 1e9
  echo "duty $duty %: shortest pulse $&minp % of the faster period, starting at $&tminp_ns ns"
  let k = 0
  while k < 3
    let hmean = hs[k] / nh[k]
    let lmean = ls[k] / nl[k]
    let duty_pct = 100 * hmean / (hmean + lmean)
    let period_ps = 1e12 * (hmean + lmean)
    let ratio = 2 ^ k
    echo "duty $duty %: /$&ratio duty_pct = $&duty_pct  period_ps = $&period_ps"
    let k = k + 1
  end
  meas tran iavg avg i(vdd) from=1.0n to=2.0n
  let pmw = -iavg * vsup * 1e3
  echo "duty $duty %: power_mw at /1 = $&pmw  gate_leak_edges = $&leak"
  if minp < $minall
    set minall = "$&minp"
  end
  let tmp = $leakall + leak
  set leakall = "$&tmp"
  let tmp = $restartall + mean(restarted) * length(restarted)
  set restartall = "$&tmp"
  let tmp = $powsum + pmw
  set powsum = "$&tmp"
end
let power_mw = $powsum / 2
echo "min_pulse_pct = $minall"
echo "gate_leak_edges = $leakall"
echo "gate_restarts = $restartall"
echo "power_mw = $&power_mw"
echo "runs_ok = $runs_ok"
.endc
.end
