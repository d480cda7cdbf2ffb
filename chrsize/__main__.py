from chrsize.cli import main

raise SystemExit(main())
