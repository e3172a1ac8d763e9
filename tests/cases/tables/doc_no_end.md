# Test document

<!-- results: begin -->
| old | table |
