# Title

| Name | Value |
|---|---|
| long name | 1 |
