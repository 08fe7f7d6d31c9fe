| Row | Limit | Worst |
|---|---|---|
| Residual at typical | at most 5 | 1.5 |
