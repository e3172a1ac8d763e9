# Test document

Prose stays.

<!-- results: begin -->
| old | table |
|---|---|
| 4.94 | stale |
<!-- results: end -->

Only the power rows:

<!-- results: begin rows=supply_* -->
<!-- results: end -->

Closing prose.
