* good_figure.sp  Prints the expected figure and writes its file
v1 a 0 1
r1 a 0 1k
.control
op
echo "cf_hg = 1.25e-13"
wrdata good.txt v(a)
.endc
.end
