[IBIS Ver] 6.0
this is not IBIS
