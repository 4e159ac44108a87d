* extract_layout_short.sp: rig table whose row 1 sets too few decisions
*
*   row  share  cycles  decisions
*   0    0.05   3       0 0 1
*   1    0.50   5       1 0 1 0
*   2    0.95   3       1 1 0
