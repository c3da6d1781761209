# CARRY CHAIN
# b0 = 1 and cin = 0, so stage 0 follows a0; a[i] = 1 and b[i] = 0 propagate the carry
set side [dict create b\[0\] 1 cin 0]
for {set i 1} {$i < 8} {incr i} {
  dict set side a\[$i\] 1
  dict set side b\[$i\] 0
}
path_case a\[0\] {cout s[7]} $side

# SUM OF STAGE 0
set side [dict create]
for {set i 0} {$i < 8} {incr i} {
  dict set side a\[$i\] 0
  dict set side b\[$i\] 0
}
path_case cin {s[0]} $side
