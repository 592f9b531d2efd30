* missing_figure.sp  Prints one figure but not the one expected
v1 a 0 1
r1 a 0 1k
.control
op
echo "c_bus = 4e-12"
.endc
.end
