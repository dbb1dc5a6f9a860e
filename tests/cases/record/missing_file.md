## Committed Liberty

| file | sha256 | sign-off verdict |
|---|---|---|
| `liberty/first.lib` | 6795c6eafe5522a8b674a185a92161fb3209b1b935dc0ff2cc6bf97abb6c82e3 | SIGNOFF PASS |
| `liberty/second.lib` | 6937a851325757a6bafeaee47301abbcde301e6dcb7145e0a90417d8a3902b57 | SIGNOFF OPEN |
| `liberty/third.lib` | 6937a851325757a6bafeaee47301abbcde301e6dcb7145e0a90417d8a3902b57 | SIGNOFF PASS |
