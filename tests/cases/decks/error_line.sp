* error_line.sp  An ngspice error that still exits 0, with the figure printed
v1 a 0 1
r1 a 0 1k
.control
op
let doubled = absent_vector * 2
echo "cf_hg = 1e-13"
.endc
.end
