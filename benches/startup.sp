startup probe
V1 a 0 {vcore}
R1 a b 1k
X1 c b a 0 sg13g2_buf_2
.control
op
print v(c)
.endc
.end
