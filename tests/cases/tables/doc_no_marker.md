# Test document

| figure | value |
|---|---|
| pole over zero | 4.94 |
