Yelcap power-on reset line bench
* ---------------------------------------------------------------------------
* por.sp  Reset held off through line steps and ripple, supply current
* ---------------------------------------------------------------------------

.option num_threads=1

* Input: up to 1.62 V, a step to 1.98 V and back with 1 us edges, five
* periods of 1 MHz ripple of 50 mV amplitude, then the corner's supply
Vsupply vbase 0 pwl(0 0 10u 1.62 30u 1.62 31u 1.98 40u 1.98 41u 1.62 60u 1.62 61u {vdd})
Bripple vsrc vbase v = (time > 50u && time < 55u) ? 50m * sin(2 * pi * 1meg * (time - 50u)) : 0
Rsupply vsrc vin 0.5

* EN at VIN through 10 kOhm, pulled low at 80 us
Venable enable 0 pwl(0 1 80u 1 80.01u 0)
Benable en_src 0 v = v(vin) * v(enable)
Ren     en_src en 10k

* Supervisor with the register's reset pin as its load and the loop's hold
* on VG, which follows VIN below 0.9 V
Xdut    vin 0 en vg por_n yelcap_supervisor
Cpor    por_n 0 5f
Bhold   vhold 0 v = min(0.9, v(vsrc))
Vvg     vhold vg_sense 0
Rhold   vg_sense vg 100k

.control
* Every node starts at 0 V
tran 10n 100u 0 20n uic

* Released at 1.62 V before the step, then counted falls of POR_N below
* VIN / 2 through the step and the ripple
let margin = v(por_n) - 0.5 * v(vin)
meas tran ready_margin find margin at=29u

if ready_margin <= 0
  echo "POR_N is not released at 1.62 V before the step"
else
  let line_falls = 0
  let next = 1
  let searching = 1
  while searching > 0
    let drop_time = -1
    meas tran drop_time when margin=0 fall=$&next td=29u
    if drop_time < 0 | drop_time > 60u
      let searching = 0
    else
      let line_falls = line_falls + 1
      let next = next + 1
      if next > 20
        let searching = 0
      end
    end
  end
  print line_falls
end

* Supply current at the corner's supply with EN high, then low. With EN low
* the amplifier is off and the pass gates rise to VIN, so the current that
* the pull-up sends into the bench's hold on VG is taken out.
meas tran supply_high avg i(vsupply) from=70u to=80u
meas tran vg_high avg i(vvg) from=70u to=80u
meas tran supply_low avg i(vsupply) from=90u to=100u
meas tran vg_low avg i(vvg) from=90u to=100u
let current_high_ua = -supply_high * 1e6
let current_low_ua = (-supply_low + vg_low) * 1e6
let current_ua = current_high_ua
if current_low_ua > current_high_ua
  let current_ua = current_low_ua
end
let vg_leakage_na = -vg_high * 1e9
print current_high_ua current_low_ua current_ua vg_leakage_na
.endc

.end
