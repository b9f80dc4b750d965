* Step of the sensor sources, inside .control before tran
* The deck sets x_new and y_new (volts), t_change and t_stop. Each sensor source becomes a PWL that
* steps at t_change with a 1 ns edge and runs to t_stop. X keeps its ripple, sampled every 50 ns.
let x_old = @vxp[dc] - @vxn[dc]
let y_old = @vyp[dc] - @vyn[dc]
let dt = 50n
let k = floor(t_change/dt + 0.5)
let np = floor(t_stop/dt + 0.5) + 2
let idx = vector(np)
let tv = (idx - (idx gt k))*dt
let tv[k+1] = t_change + 1n
let new = idx gt k
let rip = 5m*sin(2*pi*156.25k*tv)
let xh = (1 - new)*x_old/2 + new*x_new/2
let yh = (1 - new)*y_old/2 + new*y_new/2
let w_xp = 0.6 + xh + rip
let w_xn = 0.6 - xh - rip
let w_yp = 0.6 + yh
let w_yn = 0.6 - yh
let p_xp = vector(2*np)
let p_xn = vector(2*np)
let p_yp = vector(2*np)
let p_yn = vector(2*np)
let i = 0
while i < np
  let p_xp[2*i] = tv[i]
  let p_xn[2*i] = tv[i]
  let p_yp[2*i] = tv[i]
  let p_yn[2*i] = tv[i]
  let p_xp[2*i+1] = w_xp[i]
  let p_xn[2*i+1] = w_xn[i]
  let p_yp[2*i+1] = w_yp[i]
  let p_yn[2*i+1] = w_yn[i]
  let i = i + 1
end
alter @vxp[pwl] = p_xp
alter @vxn[pwl] = p_xn
alter @vyp[pwl] = p_yp
alter @vyn[pwl] = p_yn
