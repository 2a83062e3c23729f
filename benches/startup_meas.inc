* start-up time and current of one case
* Set iout (reference current), tend (end of the supply ramp), window (time_us
* when the bias stays dead), with_iref (1 to print iref_ua) and the string label.
* The results start at failing values and every vector is cleared at the end,
* so a case whose iout is missing prints a failure instead of the previous case.

* start from a dead reference
let time_us = window*1e6
let iref_ua = 0
let ifinal = 0

* settle within 5% of the final current, searched from the end
let n = length(iout)
let ifinal = iout[n-1]
let k = n - 1
let tlast = tend
let outside = 0
while k > 0
  if outside = 0
    if abs(iout[k] - ifinal) > 0.05*abs(ifinal)
      let tlast = time[k+1]
      let outside = 1
    end
  end
  let k = k - 1
end
let settle = tlast - tend
if settle < 1n
  let settle = 0
end
if ifinal < 2u
  let settle = window
end
let time_us = settle*1e6
echo case $label: final $&ifinal A
echo time_us = $&time_us

* current at the end of the ramp
if with_iref
  let k = 0
  while time[k] < tend
    let k = k + 1
  end
  let iref_ua = iout[k]*1e6
  echo iref_ua = $&iref_ua
end

unlet iout n ifinal k tlast outside settle time_us iref_ua
