# ENABLE s[0]
# s1 = 1 and t = 0, a0 = 1 and every other operand low, so the seven other AOI22 gates on the enable are held
set side [dict create s\[1\] 1 t 0 a\[0\] 1 b\[0\] 0]
for {set i 1} {$i < 8} {incr i} {
  dict set side a\[$i\] 0
  dict set side b\[$i\] 0
}
path_case s\[0\] {y[0]} $side

# SELECT t
# enable off and b7 = 1, every other operand low, so seven of the eight AOI22 gates on t are held
set side [dict create s\[0\] 0 s\[1\] 0 b\[7\] 1 a\[7\] 0]
for {set i 0} {$i < 7} {incr i} {
  dict set side a\[$i\] 0
  dict set side b\[$i\] 0
}
path_case t {y[7]} $side
