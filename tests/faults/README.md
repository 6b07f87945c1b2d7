# Planted faults

Each `<name>.tcl` is a recipe for `flow/fault.tcl`: it copies the tree to `build/faults/<name>/src`, applies
`fault_edit <file> <regexp> <replacement>` and requires every `fault_check <command> <expected output regexp>` to
exit non-zero with that output. `make test` (and so CI) runs them all through `tests/test_faults.tcl`.
A recipe whose pattern no longer matches is reported as stale (exit 2), never as caught.
