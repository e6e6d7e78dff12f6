The replica fault's effect on the model is given in the following table, from
``make fault_record`` at commit 947bf3d with uncommitted changes to its inputs
(all four blocks drawn and extracted, no mismatch). The design column runs the
project as it is, the fault column a copy with
tests/faults/replica_quarter_load.patch applied. This text is written by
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
     - 222.7
     - -243
   * - model
     - tt
     - g_load_ms
     - 1.694
     - 0.0119
   * - model
     - tt
     - transistor_gain_db
     - 16.21
     - -72.23
   * - model
     - tt
     - direct_error_db
     - 0.4236
     - -25.12
   * - model
     - tt
     - predicted_error_db
     - 0.4042
     - -2.287
   * - model
     - ss_cold
     - g_load_ms
     - 0.8626
     - 0.01385
   * - model
     - ss_cold
     - transistor_gain_db
     - 22.64
     - -76.12
   * - model
     - ss_cold
     - direct_error_db
     - 1.108
     - -84.38
   * - model
     - ss_cold
     - predicted_error_db
     - 0.8045
     - -2.553
