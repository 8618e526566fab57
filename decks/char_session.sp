* hidrift characterisation session ${corner}
.temp ${temp}
.control
set num_threads=1
set noaskquit
* ngspice appends the folder of every file it reads to sourcepath, and each append copies the whole list,
* so sourcepath is set back before each bench; else every bench's model load is slower than the last
set start_sourcepath = ( $sourcepath )

foreach cell ${cells}
  echo MARK source-start $cell
  rusage all
  set sourcepath = ( $start_sourcepath )
  source bench_{$cell}.sp
  echo MARK source-done $cell
  rusage all

  foreach arc $arcs
    * GRID POINTS
    setplot const
    let arc_slews = slews_{$arc}
    let arc_loads = loads_{$arc}
    let arc_kind = kind_{$arc}
    foreach slew $&arc_slews
      foreach load $&arc_loads
        set pointset = grid
        setplot const
        if arc_kind eq 1
${edge_point}
        else
${point}
        end
      end
    end

    * CHECK POINTS
    setplot const
    let arc_points = points_{$arc}
    foreach index $&arc_points
      setplot const
      let point_slews = check_slews_{$arc}
      let point_loads = check_loads_{$arc}
      let slew_now = point_slews[$index]
      let load_now = point_loads[$index]
      set slew = "$&slew_now"
      set load = "$&load_now"
      set pointset = check
      setplot const
      if arc_kind eq 1
${edge_point}
      else
${point}
      end
    end
  end

  * CONSTRAINTS
  foreach check $constraints
    setplot const
    let check_points = cpoints_{$check}
    foreach index $&check_points
${constraint}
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
