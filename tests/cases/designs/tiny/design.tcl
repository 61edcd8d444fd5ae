top tiny
uses {}
benches {op crash nofig}
