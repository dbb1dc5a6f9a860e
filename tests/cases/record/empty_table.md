## Committed Liberty

| file | sha256 | sign-off verdict |
|---|---|---|

## Kit medians
