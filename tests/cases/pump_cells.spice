* cells of a pump bench
.include "pump_cp_cell.sp"
