# SELECT s[0]
# d0 = 1 and every other data input low, so three of the four NAND2 gates on the inverted s[0] are held
set side [dict create s\[1\] 0 s\[2\] 0 d\[0\] 1]
for {set i 1} {$i < 8} {incr i} {
  dict set side d\[$i\] 0
}
path_case s\[0\] {y} $side

# SELECT s[2]
# y follows d0 or d4 (low)
set side [dict create s\[0\] 0 s\[1\] 0 d\[0\] 1]
for {set i 1} {$i < 8} {incr i} {
  dict set side d\[$i\] 0
}
path_case s\[2\] {y} $side
