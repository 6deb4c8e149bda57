# S21 over 60 mismatch samples, before and after the second inverter

Written by hand from the last line of each run below. Adding the second control inverter (xcn, xcp) changed the order in which the kit's mismatch draws fall on the devices, so the 20 samples of `make mismatch` are other samples than before, and S21's sigma over them moved from 0.24 to 0.35 dB. Over 60 samples the two cores differ by less than the sampling error.

| core | command | S21 over 60 samples (dB) | sigma (dB) |
|---|---|---|---|
| 7d75b81, pull-up on vdd | `signoff sim signoff/clinicfold.toml sp --corner tt --samples 60 --at gain_low=0 -j 2`, in a worktree of 7d75b81 | 8.50 to 10.00 | 0.282 |
| the pull-up on steer_b, as drawn now | the same, in this tree | 8.65 to 9.96 | 0.314 |

A standard deviation estimated from 60 samples has a relative standard error of about 9 %, so 0.282 and 0.314 lie within about one such error of each other.
