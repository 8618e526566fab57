* hidrift stress states ${corner}
.include "${models}"
${includes}
.temp ${temp}
.option ${options}

* SUPPLIES
${supplies}

* ONE INSTANCE A STATE
${states}

.control
set num_threads=1
set noaskquit

* COMBINATIONAL STATES, FROM THE OPERATING POINT
op
${op_reads}
echo MARK op-done

* LATCH STATES, FROM THE END OF A TRANSIENT THAT WRITES THE STORED VALUE
${tran}
${tran_reads}
echo MARK stress-done
.endc
.end
