npn13G2 characterisation, Nx=1 at VCE = 1.0 V

vc c 0 dc 1.0
vb b 0 dc 0.80 ac 1
xq c b 0 0 npn13G2 Nx=1

* self-heating stays on (the kit default), so every point is a steady-state value

.control
* 3 GHz sits well above f_beta and well below fT over the whole sweep
set fprobe = 3e9

foreach temp_c -40 27 125
  option temp=$temp_c
  let vbe_start = 0.745 - 1.6e-3 * ($temp_c - 27)
  set vbe_guess = "$&vbe_start"
  let vt = 8.617e-5 * ($temp_c + 273.15)
  set vt = "$&vt"

  * log-spaced collector currents, 20 points from 20 uA to 3 mA
  foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    let itarget = 20e-6 * (3e-3 / 20e-6) ^ ($step / 19)
    set itarget = "$&itarget"

    * secant search on ln(ic) against the base voltage
    * state is kept in shell variables (six digits) because every op opens a new plot
    set v_old = $vbe_guess
    alter vb dc = $v_old
    op
    let ic = -i(vc)
    set i_old = "$&ic"
    let v_next = $v_old + $vt * ln($itarget / $i_old)
    set v_new = "$&v_next"
    set converged = 0
    repeat 12
      alter vb dc = $v_new
      op
      let ic = -i(vc)
      set i_new = "$&ic"
      let error = abs(ln($i_new / $itarget))
      if error < 2e-4
        set converged = 1
        break
      end
      let step_log = ln($i_new) - ln($i_old)
      if abs(step_log) < 1e-6
        let slope = $vt
      else
        let slope = ($v_new - $v_old) / step_log
      end
      let v_next = $v_new + slope * ln($itarget / $i_new)
      set v_old = $v_new
      set i_old = $i_new
      set v_new = "$&v_next"
    end

    if $converged = 1
      let ib = -i(vb)
      let beta = ic / ib
      set beta = "$&beta"
      ac lin 1 $fprobe $fprobe
      let ft = mag(vc#branch / vb#branch) * $fprobe
      let delay = 1 / (2 * pi * ft)
      set ft = "$&ft"
      set delay = "$&delay"
      echo "npn13g2_point temp_c $temp_c ic_a $i_new vbe_v $v_new ft_hz $ft delay_s $delay beta $beta"
    else
      echo "npn13g2_error temp_c $temp_c ic_a $itarget no convergence"
    end

    set vbe_guess = $v_new
  end
end
.endc
.end
