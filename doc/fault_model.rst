The replica fault's effect on the model is given in the following table, from
``make fault_record`` at commit 013e98d (extracted core, other blocks on the
schematic, no mismatch). The design column runs the project as it is, the
fault column a copy with tests/faults/replica_quarter_load.patch applied. This text is written by
doc/fault_record.py.

.. list-table::
   :header-rows: 1
   :widths: 12 12 24 14 14

   * - Bench
     - Corner
     - Figure
     - Design
     - Fault
   * - oppoint
     - ss_cold
     - headroom_mv
     - 221.1
     - -243
   * - model
     - tt
     - g_load_ms
     - 1.694
     - 0.0119
   * - model
     - tt
     - transistor_gain_db
     - 16.29
     - -72.45
   * - model
     - tt
     - direct_error_db
     - 0.4084
     - -24.72
   * - model
     - tt
     - predicted_error_db
     - 0.3894
     - -2.332
   * - model
     - ss_cold
     - g_load_ms
     - 0.8819
     - 0.01384
   * - model
     - ss_cold
     - transistor_gain_db
     - 22.88
     - -76.17
   * - model
     - ss_cold
     - direct_error_db
     - 0.8472
     - -83.52
   * - model
     - ss_cold
     - predicted_error_db
     - 0.5458
     - -2.262
