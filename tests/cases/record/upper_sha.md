## Committed Liberty

| file | sha256 | sign-off verdict |
|---|---|---|
| `liberty/first.lib` | 6795C6EAFE5522A8B674A185A92161FB3209B1B935DC0FF2CC6BF97ABB6C82E3 | SIGNOFF PASS |
