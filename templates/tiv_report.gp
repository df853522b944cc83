# @NOTE@
set terminal svg size 1000,@HEIGHT@ font 'sans,12' noenhanced background '#ffffff'
set output '@OUTPUT@'
@DATA@
set multiplot layout 1,2 title '@TITLE@' margins 0.08,0.98,@BOTTOM@,@TOP@ spacing 0.07
@CAPTION@
set key at screen 0.5,@KEY@ top center vertical maxrows @ROWS@ samplen 1 width 2 noautotitle
set logscale x
set offsets graph 0.05, graph 0.05, 0, 0
set yrange [@LOW@ - 0.05:@HIGH@ + 0.05]
set ytics @LOW@, 0.2, @HIGH@
set grid
set xlabel 'input slew (ns)'
set ylabel 'inversion supply (V)'
# Markers come from the fourth column, so the key takes its samples from keyentry lines
plot @SLEW_SERIES@, \
     @KEY_ENTRIES@
unset label
unset key
set xlabel 'load (pF)'
unset ylabel
plot @LOAD_SERIES@
unset multiplot
