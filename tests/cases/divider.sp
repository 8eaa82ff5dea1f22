* divider: 1 V over 1k and 3k
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
op
echo "vb_v = $&v(b)"
.endc
.end
