* extract_layout_order.sp: rig table that skips row 1
*
*   row  share  cycles  decisions
*   0    0.05   3       0 0 1
*   2    0.95   3       1 1 0
