* stop if the last analysis left no plot
* Each analysis follows a destroy all, so a failed operating point leaves
* the const plot current.
strcmp check_plot $curplot const
if $check_plot = 0
  echo Error: the analysis found no operating point
  quit
end
