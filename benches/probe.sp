* probe control variables across analyses
Vg g 0 1.0 ac 1
Rs g 0 1k
.control
set g0 = 1.4
op
let x = $g0 + v(g)
set g1 = "$&x"
op
echo g1 is $g1
alter vg dc = $g1
op
print v(g)
set n = 0
while $n < 3
  op
  let m = $n + 1
  set n = "$&m"
end
echo n is $n
let y = abs($g1 - 3)
if $&y < 0.5
  echo small
end
.endc
.end
