wrdata_layout: RC stage whose vectors give the wrdata_*.txt cases
v1 a 0 dc 0 ac 1 sin(0 1 1meg)
r1 a b 1k
c1 b 0 159p
.control
set num_threads=1
ac dec 2 1k 10k
wrdata wrdata_ac_two.txt v(a) v(b)
wrdata wrdata_ac_one.txt v(b)
* Only the first four rows of the transient are kept as a case.
tran 100n 1u
wrdata wrdata_tran_two.txt v(a) v(b)
.endc
.end
