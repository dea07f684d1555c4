* gain code of the feedback bank, bench part. A deck sets .param code (cf1 + 2 cf2 + 4 cf4) ahead
* of this file; the gain is then 8/(1 + code), and 1 (gain 4) is the specification's mode.
.param gain_nominal = {8/(1 + code)}
.csparam gain_nominal = {gain_nominal}

* each mode's test step at out: the column range limits gain 1 to 0.6 V
.param step_out = {gain_nominal < 1.5 ? 0.6 : 1.0}
.csparam step_out = {step_out}

* a higher floating-diffusion reset starts the column at 1.5 V or more for gains under 4
.param fd_reset = {gain_nominal < 3 ? 2.9 : 2.6}

* floating-diffusion fall for a column step of step_out/gain through the follower. Its gain is
* 0.8475 over the falls of gains 8 and 4, and drops to about 0.80 at ss_hot over the larger falls
* of gains 2 and 1, so those take 0.83 to keep every corner's step within 5%.
.param follower_gain = {gain_nominal < 3 ? 0.83 : 0.8475}
.param fd_step = {step_out/(gain_nominal*follower_gain)}

* a bench may start in another code and change to code at code_change, during a reset
.param code_first = {code}
.param code_change = 1

* static levels behind 1 kohm drivers, taken from the supply so that they follow a ramp. The
* change source adds the difference between the two codes' levels at the change.
.subckt gain_code level vss cf1 cf2 cf4 first=1 next=1 change=1 swing=3.3
.param first1 = {first - 2*floor(first/2)}
.param first2 = {floor(first/2) - 2*floor(first/4)}
.param first4 = {floor(first/4)}
.param next1 = {next - 2*floor(next/2)}
.param next2 = {floor(next/2) - 2*floor(next/4)}
.param next4 = {floor(next/4)}
ecf1 cf1_held vss level vss {first1}
ecf2 cf2_held vss level vss {first2}
ecf4 cf4_held vss level vss {first4}
vchange1 cf1_source cf1_held pwl(0 0 {change} 0 {change + 2n} {swing*(next1 - first1)})
vchange2 cf2_source cf2_held pwl(0 0 {change} 0 {change + 2n} {swing*(next2 - first2)})
vchange4 cf4_source cf4_held pwl(0 0 {change} 0 {change + 2n} {swing*(next4 - first4)})
xrcf1 cf1_source cf1 vss rppd w=0.5u l=1.67u
xrcf2 cf2_source cf2 vss rppd w=0.5u l=1.67u
xrcf4 cf4_source cf4 vss rppd w=0.5u l=1.67u
.ends gain_code
