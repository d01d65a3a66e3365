* Worst margin over every code; takes the variable worst
if $?worst
  echo "phase_margin_deg = $worst"
else
  echo "loop: no code measured"
end
