* garbled_figure.sp  A figure line whose value is no number
v1 a 0 1
r1 a 0 1k
.control
op
echo "cf_hg = 1.2e-13x"
.endc
.end
