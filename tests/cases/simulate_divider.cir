* Divider for the runner tests

v1 in 0 1
r1 in out 1k
r2 out 0 1k

.control
op
let half = v(out)
print half
shell echo home $HOME
echo threads = $num_threads
wrdata divider.dat half
.endc
.end
