* stale
