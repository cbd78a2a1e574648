* Bench with two start-up waits, which the wait check must refuse
.param wait_clocks=24
.param wait_clocks=16
.end
