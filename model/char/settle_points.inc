* The integrator 1 output through the settling phase of benches/int1_settle.sp, for the slew rate.
* Time rises monotonically, so counting the points before a time gives its index.
let npoints = length(time)
let k = floor(npoints * (1 - mean(time ge tfall)) + 0.5)
let klast = floor(npoints * mean(time le tlast_in) + 0.5) - 1
while k le klast
  let t = time[k]
  let y = ydiff[k]
  echo "settle_point $&t $&y"
  let k = k + 1
end
