* Serial count from SDO, read at every rising CLK edge where SDO_VALID is high
* The including deck has run its transient and sets the csparams tstart, tclk, tstop and vlogic,
* with CLK rising at tstart + k*tclk. A missing, short or second shift prints an error and no count.
.control
let ctrl_points = length(time)
let ctrl_edges = floor((tstop - tstart)/tclk)
let ctrl_count = 0
let ctrl_bits = 0
let ctrl_state = 0
let ctrl_extra = 0
let k = 0
while k <= ctrl_edges
  let ctrl_below = time le (tstart + k*tclk)
  let ctrl_index = floor(mean(ctrl_below)*ctrl_points + 0.5) - 1
  if v(sdo_valid)[ctrl_index] > vlogic/2
    if ctrl_state eq 2
      let ctrl_extra = 1
    else
      let ctrl_state = 1
      let ctrl_count = 2*ctrl_count + (v(sdo)[ctrl_index] gt vlogic/2)
      let ctrl_bits = ctrl_bits + 1
    end
  else
    if ctrl_state eq 1
      let ctrl_state = 2
    end
  end
  let k = k + 1
end

let serial_read = 0
if ctrl_state eq 0
  echo "ctrl readout: error, SDO_VALID never high"
else
  if ctrl_state eq 1
    echo "ctrl readout: error, SDO_VALID still high at the end of the run"
  else
    if ctrl_bits ne 11
      echo "ctrl readout: error, the shift has $&ctrl_bits bits"
    else
      if ctrl_extra eq 1
        echo "ctrl readout: error, a second shift"
      else
        let serial_read = 1
        echo "serial_count = $&ctrl_count"
      end
    end
  end
end
.endc
