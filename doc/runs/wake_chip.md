# wake_chip at every corner

Written by `make wake` (`signoff sim signoff/bagwick.toml wake_chip` at the five corners, extracted core) from the run's spec/table.md, run on commit 8a3f916. CI runs the row at ss_cold alone.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wrong pass bits of a screen started the datasheet's wait after pdn falls | at most 0 | 0 |  | tt out_dbm=-14.0 | 0 | 0 | met |

```
row,where,value,unit,netlist
wake_screen,tt out_dbm=-14.0,0.0,,configured
wake_screen,tt out_dbm=-12.0,0.0,,configured
wake_screen,ss_hot out_dbm=-14.0,0.0,,configured
wake_screen,ss_hot out_dbm=-12.0,0.0,,configured
wake_screen,ss_cold out_dbm=-14.0,0.0,,configured
wake_screen,ss_cold out_dbm=-12.0,0.0,,configured
wake_screen,ff_hot out_dbm=-14.0,0.0,,configured
wake_screen,ff_hot out_dbm=-12.0,0.0,,configured
wake_screen,ff_cold out_dbm=-14.0,0.0,,configured
wake_screen,ff_cold out_dbm=-12.0,0.0,,configured
```
