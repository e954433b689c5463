* test mode off
vtest test 0 0
vtpath2 tpath2 0 0
vtpath1 tpath1 0 0
vtpath0 tpath0 0 0
