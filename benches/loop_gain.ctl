* Reads plot ac1 (voltage injection) and the current plot (current
* injection) at x<loop>.x and x<loop>.vprobe for each name in $loops.
.control
* LOOP GAIN AND MARGIN
* first fall of the loop gain through unity, interpolated on the log scale;
* meas is not used because it prints its own result lines
let frequency_hz = real(frequency)
let points = length(frequency_hz)
let pm_deg = 180
foreach loop $loops
  let vx1 = ac1.v(x{$loop}.x)
  let ix1 = ac1.i(v.x{$loop}.vprobe)
  let vx2 = v(x{$loop}.x)
  let ix2 = i(v.x{$loop}.vprobe)
  let loopgain = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
  let gain_db = db(loopgain)
  let gain_phase = 180 + cph(loopgain)*180/pi
  let margin = -1
  let crossover_mhz = -1
  let index = 0
  while index < points - 1
    let above = gain_db[index]
    let below = gain_db[index + 1]
    if above >= 0 and below < 0
      let share = above/(above - below)
      let margin = gain_phase[index] + share*(gain_phase[index + 1] - gain_phase[index])
      let crossover_mhz = frequency_hz[index]*(frequency_hz[index + 1]/frequency_hz[index])^share/1e6
      break
    end
    let index = index + 1
  end
  if crossover_mhz < 0
    echo "loop $loop never crosses unity gain"
  end

  * GAIN MARGIN AND SECOND CROSSING
  * The gain margin is read where the phase margin falls through zero
  * above the crossover. Where it never does below 1 GHz, the attenuation
  * at the lowest phase margin is printed instead. A loop gain that comes
  * back above unity after the crossover fails the phase margin.
  let gain_margin = -1
  let lowest_phase = 1000
  let rises = 0
  let crossed = 0
  let index = index + 1
  while index < points - 1
    if gain_db[index + 1] >= 0
      let rises = 1
    end
    if crossed = 0 and gain_phase[index] < lowest_phase
      let lowest_phase = gain_phase[index]
      let gain_margin = -gain_db[index]
    end
    if crossed = 0 and gain_phase[index] >= 0 and gain_phase[index + 1] < 0
      let share = gain_phase[index]/(gain_phase[index] - gain_phase[index + 1])
      let gain_margin = -(gain_db[index] + share*(gain_db[index + 1] - gain_db[index]))
      let crossed = 1
    end
    let index = index + 1
  end
  if rises > 0
    echo "loop $loop rises above unity again after its crossover"
    let margin = -1
  end
  echo "pm_{$loop}_deg = $&margin"
  echo "ugf_{$loop}_mhz = $&crossover_mhz"
  echo "gm_{$loop}_db = $&gain_margin"
  if margin < pm_deg
    let pm_deg = margin
  end
end
echo "pm_deg = $&pm_deg"
.endc
