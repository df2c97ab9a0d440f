# cases that girdgen does not prove within their rlimit, so `make cases` skips them and no layout of
# theirs is counted; reports/gen-effort.md gives what each reached
gird_case_xnx2core = "not proven within its rlimit; its fixed placements stand in"
gird_case_xor2s = "not proven within its rlimit"
