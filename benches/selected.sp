* selected.sp  current drawn from the selected node
* ----------------------------------------------------------------------------
* Channel 0 is closed by static levels, with node 0 at the bottom and at the
* top of the range and the open nodes at 0 V, at the other end of the range
* and at vdd. Each case runs with the buffer in unity gain on the bus and
* again powered down, where channel 0 stays closed and the bus follows the
* node.

.param vdd=1.2 vtop={vdd-0.65}

* case: node 0 at the top, open nodes at 0 V, in range or at vdd (0, 1, 2)
.param top=0 open=0 pdown=0
.param near={top ? vtop : 0.1}
.param far={open == 0 ? 0 : (open == 1 ? (top ? 0.1 : vtop) : vdd)}
.include static.inc

.control
set num_threads=1
set running = 0
set powered_down = 0
foreach pdown 0 1
  foreach top 0 1
    foreach open 0 1 2
      alterparam pdown=$pdown
      alterparam top=$top
      alterparam open=$open
      reset
      op
      let this = 1e9 * abs(i(vsrc0))
      echo "selected node: power-down $pdown, top $top, open nodes $open: $&this nA"
      if $pdown = 0
        if this > $running
          set running = $&this
        end
      else
        if this > $powered_down
          set powered_down = $&this
        end
      end
    end
  end
end
let selected_na = $running
let selected_pd_na = $powered_down
print selected_na selected_pd_na
.endc
.end
