# tests/cases: inputs the project writes

Hand-written inputs that tests read: small netlists, damaged-copy descriptions, expected tables used as
inputs. Written here, by us; nothing taken from elsewhere (that goes to `tests/fixtures/`).

| file | read by | what it is |
|---|---|---|
| `chain.v` | `tests/test_views_sta.py` | inv_1 -> buf_2 -> inv_4 -> buf_1, timed by OpenSTA against the Liberty tables |
| `ffpath.v` | `tests/test_views_sta.py` | one `lode_dff_lctnut` between ports: CLK->Q, setup and hold in OpenSTA |
| `ls_pair.v` | `tests/test_ls_liberty.py` | lsup_1 -> lsdn_1 -> iso, timed by OpenSTA with the level-shifter Liberty |
| `block_sta_report.txt` | `tests/test_limits_block.py` | an OpenSTA output in the shape of `blocks/check_block.py` STA_TCL's (LODE_* lines, report_checks max / min), with `$` fields for the worst slacks: the block's timing gate at -1 / -0.04 / 0 / +1 ps |
| `ls_all.v` | `tests/test_ls_verilog.py` | every level shifter, lode_iso and lode_buf_1, simulated with Icarus Verilog from `views/verilog/lode.v` + `lode_ls.v` (with and without power pins, with `-gspecify`) |

Inputs that stay inside the tests, because each is made at run time from a committed source:
- damaged copies: text edits of `cdl/*.cdl`, of the committed Liberty / LEF, or of a fresh GDS, written to
  the test's tmp folder (e.g. D and CLK swapped in `test_latch_layout_lvs.py`, a halved delay in
  `test_views_sta.py`);
- parametrized fragments (`_lef_with_vddh` in `test_block_netlist.py`) and per-cell testbenches
  (`test_char_logic.py`);
- expected data read from `reports/*.csv` and `reports/seu_summary_discussion.md` (`test_seu_sweep.py`):
  outputs of `make seu`, committed with the report they belong to.
