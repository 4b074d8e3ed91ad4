* operating point that falls back to a transient
.control
set num_threads=1
.endc
i1 0 1 1u
c1 1 0 1n
r1 2 0 1k
.control
op
print v(1)
.endc
.end
