print_lib
strash
&get -n
&fraig -x
&put
dc2
strash
amap
