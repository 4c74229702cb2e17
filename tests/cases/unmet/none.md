# UNMET

Nothing.

| id | what | bound or goal | now | measured by |
|---|---|---|---|---|
