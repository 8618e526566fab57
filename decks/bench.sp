* hidrift bench ${cell} at ${corner}
* .lib of the kit's model file in the session, .include of its flat copy in the grid study and the tests
${models}
.include "${netlist}"
.temp ${temp}
.option ${options}

* SUPPLIES
${supplies}

* INPUTS
${inputs}

* LOAD
cload ${output} 0 1f

xdut ${ports} ${cell}

.control
* PLAN OF THIS CELL
set pins = ( ${pins} )
set output = ${output}
set arcs = ( ${arcs} )
set constraints = ( ${constraints} )
setplot const
${plan}
.endc
.end
