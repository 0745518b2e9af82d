* change_deadband.sp  channel change between nodes at the switch's dead band
* ----------------------------------------------------------------------------
* The change bench with every node at 0.375 V, where both halves of a
* closed switch are weakest at slow_cold, so each change is between nodes
* at one level.

.include change.sp
.param v0=0.375 v1=0.375 v2=0.375 v3=0.375
