* hidrift characterisation session ${corner}
.temp ${temp}
.control
set num_threads=1
set noaskquit

foreach cell ${cells}
  echo MARK source-start $cell
  rusage all
  source bench_{$cell}.sp
  echo MARK source-done $cell
  rusage all

  foreach arc $arcs
    * GRID POINTS
    setplot const
    let arc_slews = slews_{$arc}
    let arc_loads = loads_{$arc}
    foreach slew $&arc_slews
      foreach load $&arc_loads
        set group = grid
${point}
      end
    end

    * CHECK POINTS
    setplot const
    let arc_points = points_{$arc}
    foreach point $&arc_points
      setplot const
      let point_slews = check_slews_{$arc}
      let point_loads = check_loads_{$arc}
      let slew_now = point_slews[$point]
      let load_now = point_loads[$point]
      set slew = "$&slew_now"
      set load = "$&load_now"
      set group = check
${point}
    end
  end

  remcirc
  echo MARK removed $cell
  rusage all
end
echo MARK session-done
rusage all
.endc
.end
