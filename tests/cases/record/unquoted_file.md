## Committed Liberty

| file | sha256 | sign-off verdict |
|---|---|---|
| liberty/first.lib | 6795c6eafe5522a8b674a185a92161fb3209b1b935dc0ff2cc6bf97abb6c82e3 | SIGNOFF PASS |
