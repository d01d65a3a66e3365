* Worst margin of one code and of the codes so far; takes the variables code and codeworst
echo "pm_code{$code}_deg = $codeworst"
if $?worst = 0
  set worst = 180
end
let ww = $worst
let cw = $codeworst
if cw < ww
  set worst = "$codeworst"
end
unset codeworst
