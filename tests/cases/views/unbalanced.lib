/* =============================================================================
   unbalanced.lib          library group that is never closed
   ============================================================================= */
library (unbalanced) {
  time_unit : "1ns";
  cell (broken) {
    area : 1;
